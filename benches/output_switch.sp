* Output switch resistance and gate current

* The HPF's output switches are lv NMOS of 0.15u x 0.3u. The deck reads, at the corner's header, the
* on-resistance of that switch and of a minimum lv PMOS on the complementary phase across the outputs'
* range, vcm - 50 mV to vcm + 50 mV, and the conductance that each switch's gate current puts on the
* output at vcm. Ron C is given for CF (17.5 pF) and for CG's 49 units through two switches in series.

* set the supply and the node
Vdd vdd 0 {vdd}
Vgate_on_n gate_n 0 {vdd}
Vgate_on_p gate_p 0 0
Vnode node 0 {vdd/2}

* measure each switch with 1 mV across it
Vacross_n node far_n 1m
XSnmos far_n gate_n node 0 sg13_lv_nmos w=0.15u l=0.3u $ the output switch
Vacross_p node far_p 1m
XSpmos far_p gate_p node vdd sg13_lv_pmos w=0.15u l=0.13u $ the minimum PMOS, for comparison
Vacross_old node far_old 1m
XSold far_old gate_n node 0 sg13_lv_nmos w=0.3u l=0.5u $ the first cut's switch, for comparison

* meter each gate's current with both ends of the channel on the node
Vgate_meter_n gate_n gate_meter_n 0
XGnmos node gate_meter_n node 0 sg13_lv_nmos w=0.15u l=0.3u
Vgate_meter_p gate_p gate_meter_p 0
XGpmos node gate_meter_p node vdd sg13_lv_pmos w=0.15u l=0.13u
Vgate_meter_old gate_n gate_meter_old 0
XGold node gate_meter_old node 0 sg13_lv_nmos w=0.3u l=0.5u

.control
set numdgt=4

* sweep the outputs' range
op
let low = v(vdd)/2 - 0.05
let high = v(vdd)/2 + 0.05
dc vnode $&low $&high 0.01
let ron_n = abs(1m/i(vacross_n))
let ron_p = abs(1m/i(vacross_p))
let ron_old = abs(1m/i(vacross_old))
let ron_n_kohm = vecmax(ron_n)/1e3
let ron_p_kohm = vecmax(ron_p)/1e3
let ron_old_kohm = vecmax(ron_old)/1e3
echo "ron_n_kohm = $&ron_n_kohm"
echo "ron_p_kohm = $&ron_p_kohm"
echo "ron_old_kohm = $&ron_old_kohm"
let cf_us = 17.5p*vecmax(ron_n)*1e6
let cg49_us = 2*17.15p*vecmax(ron_n)*1e6
let cf_pmos_us = 17.5p*vecmax(ron_p)*1e6
echo "cf_us = $&cf_us"
echo "cg49_us = $&cg49_us"
echo "cf_pmos_us = $&cf_pmos_us"

* read the gate current's conductance at vcm
let g_n = deriv(i(vgate_meter_n))
let g_p = deriv(i(vgate_meter_p))
let g_old = deriv(i(vgate_meter_old))
let middle = floor(length(g_n)/2)
let gate_n_ns = abs(g_n[middle])*1e9
let gate_p_ns = abs(g_p[middle])*1e9
let gate_old_ns = abs(g_old[middle])*1e9
echo "gate_n_ns = $&gate_n_ns"
echo "gate_p_ns = $&gate_p_ns"
echo "gate_old_ns = $&gate_old_ns"
.endc
.end
