* Tacvel two-phase clock generator

.subckt clockgen clk en_bias ib_clk ph1 ph2 ph1e ph2e vddd vssd

* load the inputs with their wires
Cwire_clk clk vssd 20f
Cwire_enable en_bias vssd 10f

* Every device is hv. Minimum lv gates leaked about 4 nA at fast_hot and drew crossover current
* on the slow ramps, which put the block over its 15 nA budget.

* hold every internal logic node with 10 fF
* Without these caps the PSP Newton iterates overshot the rails by volts at the edges, and one
* NaN from the model stopped ngspice with "timestep too small" within 1 to 60 cycles. They also
* set a known edge rate on the hv gates and cost about 0.7 nA of switching current.
XCnode_enable_b enable_b vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_clk_b clk_b vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_clk_buf clk_buf vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_early1 early1 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_early2 early2 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_e1_a e1_a vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_e1_b e1_b vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_e2_a e2_a vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_e2_b e2_b vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_late1 late1 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_late2 late2 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_done1 done1 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_done2 done2 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_o1 o1 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_o2 o2 vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_o1e o1e vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_o2e o2e vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_l1_s l1_s vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_l2_s l2_s vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_d1_s d1_s vssd cap_cmim w=2.5u l=2.5u $ 10 fF
XCnode_d2_s d2_s vssd cap_cmim w=2.5u l=2.5u $ 10 fF

* invert the enable
XMenable_n enable_b en_bias vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum; leaks pA
XMenable_p enable_b en_bias vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum

* buffer the clock
XMclk_n clk_b clk vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum; light load
XMclk_p clk_b clk vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum
XMclk_buf_n clk_buf clk_b vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMclk_buf_p clk_buf clk_b vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum

* bias the starved sources from ib_clk
XMbias_diode ib_clk ib_clk vddd vddd sg13_hv_pmos w=1u l=10u $ takes the 5 nA sink; long for a steady copy
XMbias_park ib_clk en_bias vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ turns every source off in power-down
XCbias ib_clk vddd cap_cmim w=5.6u l=5.6u $ 48 fF holds the gate against switching kicks

* gate ph1e: early1 = NOR(clk_b, done2, enable_b)
XMe1_n1 early1 clk_b vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMe1_n2 early1 done2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMe1_n3 early1 enable_b vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMe1_p1 e1_a clk_b vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ three in series; light load
XMe1_p2 e1_b done2 e1_a vddd sg13_hv_pmos w=0.3u l=0.45u $ series stack
XMe1_p3 early1 enable_b e1_b vddd sg13_hv_pmos w=0.3u l=0.45u $ series stack

* gate ph2e: early2 = NOR(clk_buf, done1, enable_b)
XMe2_n1 early2 clk_buf vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMe2_n2 early2 done1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMe2_n3 early2 enable_b vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMe2_p1 e2_a clk_buf vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ three in series; light load
XMe2_p2 e2_b done1 e2_a vddd sg13_hv_pmos w=0.3u l=0.45u $ series stack
XMe2_p3 early2 enable_b e2_b vddd sg13_hv_pmos w=0.3u l=0.45u $ series stack

* hold ph1 high for about 1 us after ph1e falls
XMl1_switch l1_s early1 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ opens the starved path while early1 is low
XMl1_source ramp_l1 ib_clk l1_s vddd sg13_hv_pmos w=1u l=10u $ 5 nA copy of the ib_clk diode
XMl1_reset ramp_l1 early1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ empties 5 fF in ns, so ph1 rises with ph1e
XMl1_park ramp_l1 en_bias vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ holds the ramp high in power-down
XCl1 ramp_l1 vssd cap_cmim w=1.8u l=1.8u $ 5 fF sets the lead of ph1e
XMl1_detect_n late1 ramp_l1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv: no crossover current on a slow ramp
XMl1_detect_p late1 ramp_l1 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv detector

* hold ph2 high for about 1 us after ph2e falls
XMl2_switch l2_s early2 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ opens the starved path while early2 is low
XMl2_source ramp_l2 ib_clk l2_s vddd sg13_hv_pmos w=1u l=10u $ 5 nA copy of the ib_clk diode
XMl2_reset ramp_l2 early2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ empties 5 fF in ns, so ph2 rises with ph2e
XMl2_park ramp_l2 en_bias vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ holds the ramp high in power-down
XCl2 ramp_l2 vssd cap_cmim w=1.8u l=1.8u $ 5 fF sets the lead of ph2e
XMl2_detect_n late2 ramp_l2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv: no crossover current on a slow ramp
XMl2_detect_p late2 ramp_l2 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv detector

* release ph2e about 1.6 us after ph1 falls
XMd1_switch d1_s ph1 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ opens the starved path once ph1 is low
XMd1_source ramp_d1 ib_clk d1_s vddd sg13_hv_pmos w=1u l=10u $ 5 nA copy of the ib_clk diode
XMd1_reset ramp_d1 ph1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ empties 10 fF in ns
XMd1_park ramp_d1 en_bias vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ holds the ramp high in power-down
XCd1 ramp_d1 vssd cap_cmim w=2.5u l=2.5u $ 10 fF sets the non-overlap
XMd1_detect_n done1 ramp_d1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv: no crossover current on a slow ramp
XMd1_detect_p done1 ramp_d1 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv detector

* release ph1e about 1.6 us after ph2 falls
XMd2_switch d2_s ph2 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ opens the starved path once ph2 is low
XMd2_source ramp_d2 ib_clk d2_s vddd sg13_hv_pmos w=1u l=10u $ 5 nA copy of the ib_clk diode
XMd2_reset ramp_d2 ph2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ empties 10 fF in ns
XMd2_park ramp_d2 en_bias vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ holds the ramp high in power-down
XCd2 ramp_d2 vssd cap_cmim w=2.5u l=2.5u $ 10 fF sets the non-overlap
XMd2_detect_n done2 ramp_d2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv: no crossover current on a slow ramp
XMd2_detect_p done2 ramp_d2 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv detector

* drive ph1e
XMo1e_a_n o1e early1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMo1e_a_p o1e early1 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum
XMo1e_n ph1e o1e vssd vssd sg13_hv_nmos w=0.6u l=0.45u $ 0.3 pF in tens of ns at slow_cold
XMo1e_p ph1e o1e vddd vddd sg13_hv_pmos w=1.2u l=0.45u $ 0.3 pF in tens of ns at slow_cold

* drive ph2e
XMo2e_a_n o2e early2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv minimum
XMo2e_a_p o2e early2 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum
XMo2e_n ph2e o2e vssd vssd sg13_hv_nmos w=0.6u l=0.45u $ 0.3 pF in tens of ns at slow_cold
XMo2e_p ph2e o2e vddd vddd sg13_hv_pmos w=1.2u l=0.45u $ 0.3 pF in tens of ns at slow_cold

* drive ph1
XMo1_a_n o1 late1 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv: the detector edge is still slow
XMo1_a_p o1 late1 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum
XMo1_n ph1 o1 vssd vssd sg13_hv_nmos w=1.2u l=0.45u $ 0.6 pF in tens of ns at slow_cold
XMo1_p ph1 o1 vddd vddd sg13_hv_pmos w=2.4u l=0.45u $ 0.6 pF in tens of ns at slow_cold

* drive ph2
XMo2_a_n o2 late2 vssd vssd sg13_hv_nmos w=0.3u l=0.45u $ hv: the detector edge is still slow
XMo2_a_p o2 late2 vddd vddd sg13_hv_pmos w=0.3u l=0.45u $ hv minimum
XMo2_n ph2 o2 vssd vssd sg13_hv_nmos w=1.2u l=0.45u $ 0.6 pF in tens of ns at slow_cold
XMo2_p ph2 o2 vddd vddd sg13_hv_pmos w=2.4u l=0.45u $ 0.6 pF in tens of ns at slow_cold

.ends clockgen
