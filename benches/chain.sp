* Tacvel chain bench
.include cells/tacvel.spice
.include benches/include/sequencer.inc

* set the runs
* run A: 20 mV DC, wake at cycle 20, 50 Hz tone in cycles 320..430, 20 Hz and 200 Hz tones in 430..700
* run B: the 0 V twin, to cycle 320
.param period=400u
.param run_a=1

* supply through meters
Vdda supply_a 0 {vdd}
Vddd supply_d 0 {vddd}
Vmeter_a supply_a vdda 0
Vmeter_d supply_d vddd 0
Vssa vssa 0 0
Vssd vssd 0 0

* feed the reference current from its own supply
Vref_supply supply_ref 0 {vdd}
Iref supply_ref iref_in 10n
Vmeter_ref iref_in iref 0

* drive the clock through 1 kOhm with 10 ns edges
Vclk clock_source 0 pulse(0 {vddd} 0 10n 10n {period/2-10n} {period})
Rclk clock_source clk 1k

* wake at cycle 20, reset released at once
Vrst reset_source 0 pwl(0 0 1u 0 1.01u {vddd})
Rrst reset_source rst_n 1k
Vwake wake_source 0 pwl(0 0 {20*period-50u} 0 {20*period-50u+10n} {vddd})
Rwake wake_source wake 1k

* make the differential input
Bsignal signal 0 v = run_a * (0.02
+ + ((time >= 320*period) && (time < 430*period) ? 0.02*sin(2*pi*50*(time-320*period)) : 0)
+ + ((time >= 430*period) ? 2.5m*sin(2*pi*20*(time-430*period)) + 2.5m*sin(2*pi*200*(time-430*period)) : 0))
Vcommon common 0 {vdd/2}
Ein_p source_p common signal 0 0.5
Ein_n source_n common signal 0 -0.5
Rin_p source_p inp 10k
Rin_n source_n inn 10k

* the front end and its load
Xdut inp inn outp outn clk iref en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf vdda vssa vddd vssd tacvel
Cload_p outp vssa 1p
Cload_n outn vssa 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save outp outn vmeter_a#branch vmeter_d#branch vmeter_ref#branch

* run A
tran 1u 280m 0 2u
let idda = i(Vmeter_a)
let iddd = i(Vmeter_d)
let iiref = i(Vmeter_ref)
wrdata chain_a.txt outp outn idda iddd iiref
rusage totcputime

* run B
alterparam run_a=0
reset
tran 1u 128m 0 2u
let idda = i(Vmeter_a)
let iddd = i(Vmeter_d)
let iiref = i(Vmeter_ref)
wrdata chain_b.txt outp outn idda iddd iiref
rusage totcputime
.endc
.end
