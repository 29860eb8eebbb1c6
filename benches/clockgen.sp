* Clock generator bench
.param period=400u

* supply through a meter
Vddd supply_d 0 {vddd}
Vmeter_vddd supply_d vddd 0
Vssd vssd 0 0

* drive the clock through 1 kOhm with 10 ns edges, every edge listed; enable at cycle 2
.include benches/include/clk.inc
Ven enable_source 0 pwl(0 0 {2*period+100u} 0 {2*period+100u+10n} {vddd})
Ren enable_source en_bias 1k

* load each phase with its wire and the switch gates of the top cell
Xclock clk en_bias ph1 ph2 ph1e ph2e vddd vssd clockgen
Cload_ph1 ph1 vssd 450f
Cload_ph2 ph2 vssd 450f
Cload_ph1e ph1e vssd 250f
Cload_ph2e ph2e vssd 250f

.control
save ph1 ph2 ph1e ph2e vddd vmeter_vddd#branch
tran 10u 20m 0 50u

* hold both phases low in power-down
meas tran powerdown_phase_v max v(ph1) from=0 to=0.85m
meas tran powerdown_phase2_v max v(ph2) from=0 to=0.85m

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

* average the supply over ten cycles
meas tran supply_a avg i(vmeter_vddd) from=16m to=20m
let supply_na = 1e9 * supply_a
print supply_na

* record the CPU time for scripts/clockgen_post.py
* rusage reports wall time only in ngspice 45, so take this process's own line of /proc; $$ is its id.
shell 'cat /proc/$$/stat > clockgen_cpu.txt'
.endc
.end
