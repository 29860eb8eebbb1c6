* Clock generator bench
.param period=400u

* supply through a meter
Vddd supply_d 0 {vddd}
Vmeter_vddd supply_d vddd 0
Vssd vssd 0 0

* drive the clock through 1 kOhm with 10 ns edges, enable at cycle 2
.include benches/include/clk.inc
Ven enable_source 0 pwl(0 0 {2*period+100u} 0 {2*period+100u+10n} {vddd})
Ren enable_source en_bias 1k

* load each phase with its wire and the switch gates of the top cell
Xclock clk en_bias ph1 ph2 ph1e ph2e chop chop_bar vddd vssd clockgen
Cload_ph1 ph1 vssd 450f
Cload_ph2 ph2 vssd 450f
Cload_ph1e ph1e vssd 250f
Cload_ph2e ph2e vssd 250f
Cload_chop chop vssd 100f
Cload_chop_bar chop_bar vssd 100f

.control
save ph1 ph2 ph1e ph2e chop chop_bar vddd vmeter_vddd#branch
tran 10u 20m 0 50u

* hold both phases low in power-down
meas tran powerdown_phase_v max v(ph1) from=0 to=0.85m
meas tran powerdown_phase2_v max v(ph2) from=0 to=0.85m

* hold the chopper in state A in power-down
meas tran powerdown_chop_v min v(chop) from=0 to=0.85m
meas tran powerdown_chop_bar_v max v(chop_bar) from=0 to=0.85m

* time the edges of cycle 45 at half supply
let half = 0.5 * v(vddd)[0]
meas tran ph2e_fall when v(ph2e)=half fall=1 from=18m
meas tran ph2_fall when v(ph2)=half fall=1 from=18m
meas tran ph1_rise when v(ph1)=half rise=1 from=18m
meas tran ph1e_rise when v(ph1e)=half rise=1 from=18m
meas tran ph1e_fall when v(ph1e)=half fall=1 from=18m
meas tran ph1_fall when v(ph1)=half fall=1 from=18m
meas tran ph2_rise when v(ph2)=half rise=1 from=18m
let gap_1 = 1e6 * (ph1_rise - ph2_fall)
let gap_2 = 1e6 * (ph2_rise - ph1_fall)
let lead_1 = 1e6 * (ph1_fall - ph1e_fall)
let lead_2 = 1e6 * (ph2_fall - ph2e_fall)
let nonoverlap_us = min(gap_1, gap_2)
let early_lead_us = min(lead_1, lead_2)
let ph1e_lag_us = 1e6 * (ph1e_rise - ph1_rise)
print nonoverlap_us early_lead_us gap_1 gap_2 lead_1 lead_2

* time the chopper's two toggles after cycle 45, one each way
* Each toggle starts after ph2 falls and ends before ph1e rises; between its fall and its rise both
* lines are low. meas returns crossing times only to 10 ns here, so each interval is the integral of
* its condition over a window around that toggle. chop_period_us is two cycles when the chopper
* toggles once a cycle.
meas tran chop_fall when v(chop)=half fall=1 from=18m
meas tran chop_bar_fall when v(chop_bar)=half fall=1 from=18m
meas tran chop_fall_next when v(chop)=half fall=2 from=18m
let chop_period_us = 1e6 * (chop_fall_next - chop_fall)
let start_a = chop_fall - 1u
let start_b = chop_bar_fall - 1u
let stop_a = chop_fall + 2u
let stop_b = chop_bar_fall + 2u
let both_low = (v(chop) lt half) * (v(chop_bar) lt half)
let waiting_a = (v(ph2) lt half) * (v(chop) gt half)
let waiting_b = (v(ph2) lt half) * (v(chop_bar) gt half)
let ahead_a = (v(chop_bar) gt half) * (v(ph1e) lt half)
let ahead_b = (v(chop) gt half) * (v(ph1e) lt half)
meas tran gap_a integ both_low from=$&start_a to=$&stop_a
meas tran gap_b integ both_low from=$&start_b to=$&stop_b
meas tran after_a integ waiting_a from=$&start_a to=$&stop_a
meas tran after_b integ waiting_b from=$&start_b to=$&stop_b
meas tran before_a integ ahead_a from=$&chop_fall to=$&stop_a
meas tran before_b integ ahead_b from=$&chop_bar_fall to=$&stop_b
let chop_gap_us = 1e6 * min(gap_a, gap_b)
let chop_after_ph2_us = 1e6 * min(after_a, after_b)
let chop_before_ph1e_us = 1e6 * min(before_a, before_b)
print chop_gap_us chop_after_ph2_us chop_before_ph1e_us chop_period_us gap_a gap_b after_a after_b before_a before_b

* never drive both chopper lines high
let both_high = (v(chop) + v(chop_bar) - abs(v(chop) - v(chop_bar))) / 2
meas tran chop_overlap_v max both_high from=0.85m to=20m

* average the supply over ten cycles
meas tran supply_a avg i(vmeter_vddd) from=16m to=20m
let supply_na = 1e9 * supply_a
print supply_na

* record the CPU time for scripts/clockgen_post.py
* rusage reports wall time only in ngspice 45, so take this process's own line of /proc; $$ is its id.
shell 'cat /proc/$$/stat > clockgen_cpu.txt'
.endc
.end
