* Tacvel front end
.subckt tacvel inp inn outp outn clk iref en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf vdda vssa vddd vssd

* bias and clocks
Xbias iref en_bias ib_sh ib_hpf ib_lpf vcm vdda vssa bias
Xclock clk en_bias ph1 ph2 ph1e ph2e chop chop_bar vddd vssd clockgen

* signal path
* The HPF inverts, so its outputs cross into the LPF and the front end is non-inverting.
Xsh inp inn held_p held_n ph1 ph2 ph1e ph2e vcm ib_sh en_sh vdda vssa sh
Xhpf held_p held_n high_p high_n ph1 ph2 ph1e ph2e chop chop_bar vcm ib_hpf en_hpf hpf_rst hpf_fast vdda vssa vddd vssd hpf
Xlpf high_n high_p outp outn ph1 ph2 ph1e ph2e vcm ib_lpf en_lpf vdda vssa lpf

* estimate control wire loads
Cwire_clk clk vssd 20f
Cwire_en_bias en_bias vssd 20f
Cwire_en_sh en_sh vssd 20f
Cwire_en_hpf en_hpf vssd 20f
Cwire_hpf_rst hpf_rst vssd 20f
Cwire_hpf_fast hpf_fast vssd 20f
Cwire_en_lpf en_lpf vssd 20f
Cwire_iref iref vssa 20f

* estimate clock wire loads
Cwire_ph1 ph1 vssd 150f
Cwire_ph2 ph2 vssd 150f
Cwire_ph1e ph1e vssd 80f
Cwire_ph2e ph2e vssd 80f
Cwire_chop chop vssd 50f
Cwire_chop_bar chop_bar vssd 50f
.ends tacvel
