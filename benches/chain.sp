* Tacvel chain bench
.include cells/tacvel.spice
.include benches/include/sequencer.inc

* Run A and its 0 V twin, run B, are two copies of the front end in one transient: the sequencer's
* co-simulation cannot restart from time 0 within one deck, so both copies take its one wake sequence.
* Run A: 20 mV DC, wake at cycle 20, 50 Hz tone in cycles 320..430, 20 Hz and 200 Hz tones in 430..700.
.param period=400u

* supply each copy through meters
Vsupply_a supply_a 0 {vdd}
Vsupply_d supply_d 0 {vddd}
Vmeter_a_a supply_a vdda_a 0
Vmeter_d_a supply_d vddd 0
Vmeter_a_b supply_a vdda_b 0
Vmeter_d_b supply_d vddd_b 0
Vssa vssa 0 0
Vssd vssd 0 0

* feed each reference current from its own supply
Vref_supply supply_ref 0 {vdd}
Iref_a supply_ref iref_in_a 10n
Vmeter_ref_a iref_in_a iref_a 0
Iref_b supply_ref iref_in_b 10n
Vmeter_ref_b iref_in_b iref_b 0

* drive the clock through 1 kOhm with 10 ns edges
Vclk clock_source 0 pulse(0 {vddd} 0 10n 10n {period/2-10n} {period})
Rclk clock_source clk 1k

* wake at cycle 20, reset released at once
Vrst reset_source 0 pwl(0 0 1u 0 1.01u {vddd})
Rrst reset_source rst_n 1k
Vwake wake_source 0 pwl(0 0 {20*period-50u} 0 {20*period-50u+10n} {vddd})
Rwake wake_source wake 1k

* make run A's differential input
Bsignal signal 0 v = 0.02
+ + ((time >= 320*period) && (time < 430*period) ? 0.02*sin(2*pi*50*(time-320*period)) : 0)
+ + ((time >= 430*period) ? 2.5m*sin(2*pi*20*(time-430*period)) + 2.5m*sin(2*pi*200*(time-430*period)) : 0)
Vcommon common 0 {vdd/2}
Ein_p source_p common signal 0 0.5
Ein_n source_n common signal 0 -0.5
Rin_a_p source_p inp_a 10k
Rin_a_n source_n inn_a 10k

* hold run B's input at 0 V
Rin_b_p common inp_b 10k
Rin_b_n common inn_b 10k

* the two front ends and their loads
Xrun_a inp_a inn_a outp_a outn_a clk iref_a en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf vdda_a vssa vddd vssd tacvel
Xrun_b inp_b inn_b outp_b outn_b clk iref_b en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf vdda_b vssa vddd_b vssd tacvel
Cload_a_p outp_a vssa 1p
Cload_a_n outn_a vssa 1p
Cload_b_p outp_b vssa 1p
Cload_b_n outn_b vssa 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save outp_a outn_a outp_b outn_b vmeter_a_a#branch vmeter_d_a#branch vmeter_ref_a#branch vmeter_a_b#branch vmeter_d_b#branch vmeter_ref_b#branch
tran 1u 280m 0 2u

* write each run
let outp = v(outp_a)
let outn = v(outn_a)
let idda = i(vmeter_a_a)
let iddd = i(vmeter_d_a)
let iiref = i(vmeter_ref_a)
wrdata chain_a.txt outp outn idda iddd iiref
let outp = v(outp_b)
let outn = v(outn_b)
let idda = i(vmeter_a_b)
let iddd = i(vmeter_d_b)
let iiref = i(vmeter_ref_b)
wrdata chain_b.txt outp outn idda iddd iiref
.endc
.end
