* Common-mode start-up bench
.include benches/include/clocks.inc

.param period=400u
.param start_high=0

* supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0
Vssd vssd 0 0
Iref vdda iref 10n

* enable the bias at once and the OTAs at cycle 4, reset the HPF for four cycles, as the sequencer does
Vbias_enable bias_enable_source 0 {vddd}
Rbias_enable bias_enable_source bias_enable 1k
Ven enable_source 0 pwl(0 0 {4*period-50u} 0 {4*period-50u+10n} {vddd})
Ren enable_source enable 1k
Cwire_enable enable 0 20f
Vrst reset_source 0 pwl(0 {vddd} {8*period-50u} {vddd} {8*period-50u+10n} 0)
Rrst reset_source reset 1k
Cwire_reset reset 0 20f
Vfast fast_source 0 0
Rfast fast_source fast 1k
Cwire_fast fast 0 20f

* hold the input at the common mode through 10 kOhm a side
Vcommon common 0 {vdd/2}
Rin_p common inp 10k
Rin_n common inn 10k

* the signal path with its bias
Xbias iref bias_enable ib_sh ib_hpf ib_lpf vcm vdda vssa bias
Xsh inp inn held_p held_n ph1 ph2 ph1e ph2e vcm ib_sh enable vdda vssa sh
Xhpf held_p held_n high_p high_n ph1 ph2 ph1e ph2e chop chop_bar vcm ib_hpf enable reset fast vdda vssa vddd vssd hpf
Xlpf high_n high_p out_p out_n ph1 ph2 ph1e ph2e vcm ib_lpf enable vdda vssa lpf
Cload_p out_p vssa 1p
Cload_n out_n vssa 1p

* start every OTA output at one rail; disabled, they stay there until cycle 4
.ic v(xsh.amp_p)={start_high*vdd} v(xsh.amp_n)={start_high*vdd} v(high_p)={start_high*vdd} v(high_n)={start_high*vdd} v(out_p)={start_high*vdd} v(out_n)={start_high*vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save xsh.amp_p xsh.amp_n high_p high_n out_p out_n vcm

* start at the low rail
tran 1u 10m 0 2u
let sh = (v(xsh.amp_p) + v(xsh.amp_n)) / 2
let hpf = (v(high_p) + v(high_n)) / 2
let lpf = (v(out_p) + v(out_n)) / 2
let common = v(vcm)
wrdata startup_low.txt sh hpf lpf common

* start at the high rail
alterparam start_high=1
reset
tran 1u 10m 0 2u
let sh = (v(xsh.amp_p) + v(xsh.amp_n)) / 2
let hpf = (v(high_p) + v(high_n)) / 2
let lpf = (v(out_p) + v(out_n)) / 2
let common = v(vcm)
wrdata startup_high.txt sh hpf lpf common

* record the CPU time of both runs for scripts/startup_post.py
shell 'cat /proc/$$/stat > startup_cpu.txt'
.endc
.end
