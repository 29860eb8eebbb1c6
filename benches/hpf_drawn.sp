* Drawn HPF step-response bench
.include benches/include/clocks.inc

.param period=400u
.param step=0.1

* supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0
Vssd vssd 0 0

* stand in for the bias block
* The bench may hold only drawn cells, so the bias current and vcm come from sources.
Iib ib 0 5n
Vvcm vcm 0 {vdd/2}

* hold reset for cycles 0..4, enables on from the start
Ven enable_source 0 {vddd}
Ren enable_source enable 1k
Cwire_enable enable 0 20f
Vrst reset_source 0 pwl(0 {vddd} {5*period-100u} {vddd} {5*period-100u+10n} 0)
Rrst reset_source reset 1k
Cwire_reset reset 0 20f
Vfast fast_source 0 0
Rfast fast_source fast 1k
Cwire_fast fast 0 20f

* step the input at the start of ph1 in cycle 10, through 10 kOhm a side
Vcommon common 0 {vdd/2}
Vstep_p source_p common pwl(0 0 {10*period+1u} 0 {10*period+1.01u} {step/2})
Vstep_n source_n common pwl(0 0 {10*period+1u} 0 {10*period+1.01u} {-step/2})
Rin_p source_p fed_p 10k
Rin_n source_n fed_n 10k

* feed CIN from an ideal source through one lv NMOS switch, on in ph1, floating in ph2
* This is not the S/H: its settling into CIN, which moves the corner, is left out.
XSfeed_p fed_p ph1 inp vssa sg13_lv_nmos w=0.6u l=0.5u
XSfeed_n fed_n ph1 inn vssa sg13_lv_nmos w=0.6u l=0.5u
Cwire_in_p inp vssa 100f
Cwire_in_n inn vssa 100f

* the drawn HPF stage
Xhpf inp inn high_p high_n ph1 ph2 ph1e ph2e chop chop_bar vcm ib enable reset fast vdda vssa vddd vssd hpf

* load it with the LPF's input capacitors and switches, as cells/lpf.spice has them
XCin2_p plate_sum_p plate_in_p cap_cmim w=4.107u l=320.29u
XCin2_n plate_sum_n plate_in_n cap_cmim w=4.107u l=320.29u
XSin_p plate_in_p ph1 high_p vssa sg13_lv_nmos w=0.15u l=0.3u
XSin_n plate_in_n ph1 high_n vssa sg13_lv_nmos w=0.15u l=0.3u
XSinr_p plate_sum_p ph1e vcm vssa sg13_lv_nmos w=0.3u l=0.5u
XSinr_n plate_sum_n ph1e vcm vssa sg13_lv_nmos w=0.3u l=0.5u
XSint plate_in_p ph2e plate_in_n vssa sg13_lv_nmos w=0.3u l=0.5u
* The LPF's summing nodes are a virtual ground near vcm in ph2.
XSsum_p plate_sum_p ph2 vcm vssa sg13_lv_nmos w=0.3u l=0.5u
XSsum_n plate_sum_n ph2 vcm vssa sg13_lv_nmos w=0.3u l=0.5u

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save high_p high_n

* run with the step
* Start from uic: the switched plates have no DC path, and a failed operating point leaves a state
* that stopped the schematic step bench.
tran 1u 105.2m 0 20u uic
let outp = v(high_p)
let outn = v(high_n)
wrdata hpstep_a.txt outp outn

* run without it
alterparam step=0
reset
tran 1u 105.2m 0 20u uic
let outp = v(high_p)
let outn = v(high_n)
wrdata hpstep_b.txt outp outn

* record the CPU time of both runs for scripts/hpstep_post.py
* rusage reports wall time only in ngspice 45, so take this process's own line of /proc; $$ is its id.
shell 'cat /proc/$$/stat > hpstep_cpu.txt'
.endc
.end
