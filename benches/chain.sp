* Tacvel chain bench
.include cells/tacvel.spice
.include benches/include/sequencer.inc

* set the run
* Run A: 20 mV DC, wake at cycle 20, 50 Hz tone in cycles 320..430.
* Run B: 0 V at the input (input_on=0), to cycle 320.
* Run C: 20 mV DC, wake at cycle 20, 20 Hz and 200 Hz tones from cycle 180, after fast-settle, to 450.
* scripts/chain_bench.py writes the three from this deck, which stands as run A, and runs them side by side.
.param period=400u
.param input_on=1
.param tone_on=1
.param pair_on=0
.param pair_start=180
.param stop_cycles=430
.csparam stop_time={stop_cycles*period}

* power up through meters, ramping every supply over 10 us
* The run starts from zero with uic: in power-down the switched plates and the disabled OTAs have no
* DC path, so no operating point exists to start from.
Vdda supply_a 0 pwl(0 0 10u {vdd})
Vddd supply_d 0 pwl(0 0 10u {vddd})
Vmeter_vdda supply_a vdda 0
Vmeter_vddd supply_d vddd 0
Vssa vssa 0 0
Vssd vssd 0 0

* feed the reference current from its own supply
Vref_supply supply_ref 0 pwl(0 0 10u {vdd})
Iref supply_ref iref_in 10n
Vmeter_iref iref_in iref 0

* drive the clock through 1 kOhm with 10 ns edges
* ngspice 45's pulse source misses some of its own edges as breakpoints, and a step across a 10 ns
* edge stopped the run, so scripts/chain_bench.py puts a piecewise-linear source listing every edge
* of the run in place of this line.
Vclk clock_source 0 pulse(0 {vddd} 0 10n 10n {period/2-10n} {period})
Rclk clock_source clk 1k

* wake at cycle 20, reset released at once
Vrst reset_source 0 pwl(0 0 1u 0 1.01u {vddd})
Rrst reset_source rst_n 1k
Vwake wake_source 0 pwl(0 0 {20*period-50u} 0 {20*period-50u+10n} {vddd})
Rwake wake_source wake 1k

* make the differential input
Bsignal signal 0 v = input_on * (0.02
+ + tone_on * ((time >= 320*period) && (time < 430*period) ? 0.02*sin(2*pi*50*(time-320*period)) : 0)
+ + pair_on * ((time >= pair_start*period) ? 2.5m*sin(2*pi*20*(time-pair_start*period))
+ + 2.5m*sin(2*pi*200*(time-pair_start*period)) : 0))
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
save outp outn vmeter_vdda#branch vmeter_vddd#branch vmeter_iref#branch

* run with a 1 us maximum step and the truncation tolerance of 1 that d_cosim sets
* Both keep each Newton solve near the last solution as an OTA wakes or a phase edge falls inside a
* step. Runs with a 5 us or 20 us step, or with the default tolerance of 7, stopped during start-up.
tran 10u $&stop_time 0 1u uic

* write the outputs and supply currents
let idda = i(vmeter_vdda)
let iddd = i(vmeter_vddd)
let iiref = i(vmeter_iref)
wrdata chain.txt outp outn idda iddd iiref
.endc
.end
