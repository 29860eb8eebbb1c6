* HPF step-response bench
.include benches/include/clocks.inc

.param period=400u
.param step=0.1
.param bias_scale=1

* supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0
Vssd vssd 0 0
Iref vdda iref {10n*bias_scale}

* enable the bias at once and the OTAs in cycle 1, hold reset for cycles 0..4
* The deck has no operating point, since each OTA's common-mode control node floats at DC, so it starts
* from a partial one with vcm near 0.16 V. The OTAs wake from their parked state once vcm is up, as the
* sequencer wakes them: enabled at once, one mismatch sample at typ stopped at the first ph2.
Vbias_enable bias_enable_source 0 {vddd}
Rbias_enable bias_enable_source bias_enable 1k
Cwire_bias_enable bias_enable 0 20f
Ven enable_source 0 pwl(0 0 {2*period-50u} 0 {2*period-50u+10n} {vddd})
Ren enable_source enable 1k
Cwire_enable enable 0 20f
Vrst reset_source 0 pwl(0 {vddd} {5*period-100u} {vddd} {5*period-100u+10n} 0)
Rrst reset_source reset 1k
Cwire_reset reset 0 20f
Vfast fast_source 0 0
Rfast fast_source fast 1k
Cwire_fast fast 0 20f

* step the input at the start of ph1 in cycle 10, through 10 kOhm a side as in the chain bench
* The S/H samples the step in ph2 of cycle 10 and drives it onto CIN from ph1 of cycle 11.
Vcommon common 0 {vdd/2}
Vstep_p source_p common pwl(0 0 {10*period+1u} 0 {10*period+1.01u} {step/2})
Vstep_n source_n common pwl(0 0 {10*period+1u} 0 {10*period+1.01u} {-step/2})
Rin_p source_p in_p 10k
Rin_n source_n in_n 10k

* feed CIN from the S/H, as in the front end
Xsh in_p in_n inp inn ph1 ph2 ph1e ph2e vcm ib_sh enable vdda vssa sh

* the HPF stage with its bias, its real source and its real load, the LPF
Xbias iref bias_enable ib_sh ib_hpf ib_lpf vcm vdda vssa bias
Xhpf inp inn high_p high_n ph1 ph2 ph1e ph2e chop chop_bar vcm ib_hpf enable reset fast vdda vssa vddd vssd hpf
Xlpf high_n high_p out_p out_n ph1 ph2 ph1e ph2e vcm ib_lpf enable vdda vssa lpf
Cload_p out_p vssa 1p
Cload_n out_n vssa 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save high_p high_n

* run with the step
tran 1u 105.2m 0 2u
let outp = v(high_p)
let outn = v(high_n)
wrdata hpstep_a.txt outp outn

* run without it
alterparam step=0
reset
tran 1u 105.2m 0 2u
let outp = v(high_p)
let outn = v(high_n)
wrdata hpstep_b.txt outp outn

* record the CPU time of both runs for scripts/hpstep_post.py
* rusage reports wall time only in ngspice 45, so take this process's own line of /proc; $$ is its id.
shell 'cat /proc/$$/stat > hpstep_cpu.txt'
.endc
.end
