* Tacvel two-phase clock generator

.subckt clockgen clk en_bias ph1 ph2 ph1e ph2e chop chop_bar vddd vssd

* Each delay is an RC ramp: a long PMOS in triode charges a MIM capacitor, so the ramp bends over as it
* nears its inverter's threshold and the simulator's step control sees every crossing coming. The logic
* is long-channel with 10 fF on each node, so every edge takes a few ns and no cascade of gates flips
* inside one time step. The first cut's 5 nA linear ramps into fast inverters did both, and the kit's
* PSP models, which have no Newton limiting, then returned NaN and stopped the run.

* load the inputs with their wires
Cwire_clk clk vssd 20f
Cwire_enable en_bias vssd 10f

* invert the clock and the enable
XMclock_n clock_b clk vssd vssd sg13_lv_nmos w=0.15u l=1u $ long: slow edges, low leakage
XMclock_p clock_b clk vddd vddd sg13_lv_pmos w=0.3u l=1u
XMenable_n enable_b en_bias vssd vssd sg13_lv_nmos w=0.15u l=1u
XMenable_p enable_b en_bias vddd vddd sg13_lv_pmos w=0.3u l=1u

* drive ph1e: NOR(clock_b, done2, enable_b)
* With enable_b high both early phases are low, every ramp charges to vddd and ph1 = ph2 = 0.
XMe1_n1 ph1e clock_b vssd vssd sg13_lv_nmos w=0.3u l=0.5u $ 0.3 pF in about 10 ns
XMe1_n2 ph1e done2 vssd vssd sg13_lv_nmos w=0.3u l=0.5u
XMe1_n3 ph1e enable_b vssd vssd sg13_lv_nmos w=0.3u l=0.5u
XMe1_p1 e1_a clock_b vddd vddd sg13_lv_pmos w=1.5u l=0.5u $ three in series
XMe1_p2 e1_b done2 e1_a vddd sg13_lv_pmos w=1.5u l=0.5u
XMe1_p3 ph1e enable_b e1_b vddd sg13_lv_pmos w=1.5u l=0.5u

* drive ph2e: NOR(clk, done1, enable_b)
XMe2_n1 ph2e clk vssd vssd sg13_lv_nmos w=0.3u l=0.5u $ 0.3 pF in about 10 ns
XMe2_n2 ph2e done1 vssd vssd sg13_lv_nmos w=0.3u l=0.5u
XMe2_n3 ph2e enable_b vssd vssd sg13_lv_nmos w=0.3u l=0.5u
XMe2_p1 e2_a clk vddd vddd sg13_lv_pmos w=1.5u l=0.5u $ three in series
XMe2_p2 e2_b done1 e2_a vddd sg13_lv_pmos w=1.5u l=0.5u
XMe2_p3 ph2e enable_b e2_b vddd sg13_lv_pmos w=1.5u l=0.5u

* hold ph1 about 0.5 us after ph1e falls
XMl1_charge ramp_l1 ph1e vddd vddd sg13_lv_pmos w=0.15u l=40u $ about 5 MOhm in triode
XMl1_reset ramp_l1 ph1e vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XCl1 ramp_l1 vssd cap_cmim w=8u l=8u $ 96 fF: tau 0.5 us sets the lead of ph1e
XMl11_n l1_a ramp_l1 vssd vssd sg13_lv_nmos w=0.15u l=1u
XMl11_p l1_a ramp_l1 vddd vddd sg13_lv_pmos w=0.3u l=1u
XMl12_n l1_b l1_a vssd vssd sg13_lv_nmos w=0.15u l=1u
XMl12_p l1_b l1_a vddd vddd sg13_lv_pmos w=0.3u l=1u
XMl13_n ph1 l1_b vssd vssd sg13_lv_nmos w=1u l=0.5u $ 0.6 pF in about 20 ns
XMl13_p ph1 l1_b vddd vddd sg13_lv_pmos w=2u l=0.5u

* hold ph2 about 0.5 us after ph2e falls
XMl2_charge ramp_l2 ph2e vddd vddd sg13_lv_pmos w=0.15u l=40u $ about 5 MOhm in triode
XMl2_reset ramp_l2 ph2e vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XCl2 ramp_l2 vssd cap_cmim w=8u l=8u $ 96 fF: tau 0.5 us sets the lead of ph2e
XMl21_n l2_a ramp_l2 vssd vssd sg13_lv_nmos w=0.15u l=1u
XMl21_p l2_a ramp_l2 vddd vddd sg13_lv_pmos w=0.3u l=1u
XMl22_n l2_b l2_a vssd vssd sg13_lv_nmos w=0.15u l=1u
XMl22_p l2_b l2_a vddd vddd sg13_lv_pmos w=0.3u l=1u
XMl23_n ph2 l2_b vssd vssd sg13_lv_nmos w=1u l=0.5u $ 0.6 pF in about 20 ns
XMl23_p ph2 l2_b vddd vddd sg13_lv_pmos w=2u l=0.5u

* release ph2e about 0.8 us after ph1 falls
XMd1_charge ramp_d1 ph1 vddd vddd sg13_lv_pmos w=0.15u l=40u $ about 5 MOhm in triode
XMd1_reset ramp_d1 ph1 vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XCd1 ramp_d1 vssd cap_cmim w=11u l=11u $ 180 fF sets the non-overlap
XMd11_n d1_a ramp_d1 vssd vssd sg13_lv_nmos w=0.15u l=1u
XMd11_p d1_a ramp_d1 vddd vddd sg13_lv_pmos w=0.3u l=1u
XMd12_n d1_b d1_a vssd vssd sg13_lv_nmos w=0.15u l=1u
XMd12_p d1_b d1_a vddd vddd sg13_lv_pmos w=0.3u l=1u
XMd13_n done1 d1_b vssd vssd sg13_lv_nmos w=0.15u l=1u
XMd13_p done1 d1_b vddd vddd sg13_lv_pmos w=0.3u l=1u

* release ph1e about 0.8 us after ph2 falls
XMd2_charge ramp_d2 ph2 vddd vddd sg13_lv_pmos w=0.15u l=40u $ about 5 MOhm in triode
XMd2_reset ramp_d2 ph2 vssd vssd sg13_lv_nmos w=0.15u l=0.5u
XCd2 ramp_d2 vssd cap_cmim w=11u l=11u $ 180 fF sets the non-overlap
XMd21_n d2_a ramp_d2 vssd vssd sg13_lv_nmos w=0.15u l=1u
XMd21_p d2_a ramp_d2 vddd vddd sg13_lv_pmos w=0.3u l=1u
XMd22_n d2_b d2_a vssd vssd sg13_lv_nmos w=0.15u l=1u
XMd22_p d2_b d2_a vddd vddd sg13_lv_pmos w=0.3u l=1u
XMd23_n done2 d2_b vssd vssd sg13_lv_nmos w=0.15u l=1u
XMd23_p done2 d2_b vddd vddd sg13_lv_pmos w=0.3u l=1u

* divide by two for the HPF chopper
* The master takes chop_bar, the next state, while ph2 is high. In the window from ph2's fall until done2
* falls, which ends before ph1e rises, it sets or resets a NOR latch whose two nodes are the lines chop
* and chop_bar themselves. Each line falls fast and rises through a long pull-up only once the other
* line is low, so the two are never high together and both are low for a gap of a few tens of ns.
* en_bias low forces both latches, so power-down holds state A (chop high, chop_bar low).

* hold the next state while ph2 is low
XSmaster_n next ph2 chop_bar vssd sg13_lv_nmos w=0.15u l=0.5u $ transmission gate, open in ph2
XSmaster_p next l2_b chop_bar vddd sg13_lv_pmos w=0.15u l=0.5u $ l2_b rises before ph2 falls
XMnext_b_n1 next_b next vssd vssd sg13_lv_nmos w=0.15u l=1u $ NOR(next, enable_b)
XMnext_b_n2 next_b enable_b vssd vssd sg13_lv_nmos w=0.15u l=1u
XMnext_b_p1 next_b_mid next vddd vddd sg13_lv_pmos w=0.6u l=1u $ two in series
XMnext_b_p2 next_b enable_b next_b_mid vddd sg13_lv_pmos w=0.6u l=1u
XMkeep_p1 keep_p next_b vddd vddd sg13_lv_pmos w=0.3u l=1u $ clocked inverter back onto next, on while ph2 is low
XMkeep_p2 next ph2 keep_p vddd sg13_lv_pmos w=0.3u l=1u
XMkeep_n1 next l2_b keep_n vssd sg13_lv_nmos w=0.15u l=1u
XMkeep_n2 keep_n next_b vssd vssd sg13_lv_nmos w=0.15u l=1u

* set or reset in the window: NOR(ph2, d2_b, next_b) and NOR(ph2, d2_b, next)
* The long pull-ups hold each toggle some 30 ns behind ph2's fall, when ph2's switches are off.
XMset_n1 set ph2 vssd vssd sg13_lv_nmos w=0.15u l=1u
XMset_n2 set d2_b vssd vssd sg13_lv_nmos w=0.15u l=1u
XMset_n3 set next_b vssd vssd sg13_lv_nmos w=0.15u l=1u
XMset_p1 set_a ph2 vddd vddd sg13_lv_pmos w=0.15u l=2u $ three in series, long
XMset_p2 set_b d2_b set_a vddd sg13_lv_pmos w=0.15u l=2u
XMset_p3 set next_b set_b vddd sg13_lv_pmos w=0.15u l=2u
XMreset_n1 reset ph2 vssd vssd sg13_lv_nmos w=0.15u l=1u
XMreset_n2 reset d2_b vssd vssd sg13_lv_nmos w=0.15u l=1u
XMreset_n3 reset next vssd vssd sg13_lv_nmos w=0.15u l=1u
XMreset_p1 reset_a ph2 vddd vddd sg13_lv_pmos w=0.15u l=2u $ three in series, long
XMreset_p2 reset_b d2_b reset_a vddd sg13_lv_pmos w=0.15u l=2u
XMreset_p3 reset next reset_b vddd sg13_lv_pmos w=0.15u l=2u

* drive chop = NOR(reset, chop_bar) and chop_bar = NOR(set, chop, enable_b)
XMchop_n1 chop reset vssd vssd sg13_lv_nmos w=0.3u l=1u $ falls in about 10 ns into the line's 0.1 pF; long for low leakage
XMchop_n2 chop chop_bar vssd vssd sg13_lv_nmos w=0.3u l=1u
XMchop_p1 chop_a reset vddd vddd sg13_lv_pmos w=0.3u l=2u $ two in series, long: the rise sets the gap
XMchop_p2 chop chop_bar chop_a vddd sg13_lv_pmos w=0.3u l=2u
XMchop_bar_n1 chop_bar set vssd vssd sg13_lv_nmos w=0.3u l=1u $ same
XMchop_bar_n2 chop_bar chop vssd vssd sg13_lv_nmos w=0.3u l=1u
XMchop_bar_n3 chop_bar enable_b vssd vssd sg13_lv_nmos w=0.3u l=1u
XMchop_bar_p1 chop_bar_a set vddd vddd sg13_lv_pmos w=0.45u l=2u $ three in series, wider for the same rise
XMchop_bar_p2 chop_bar_b chop chop_bar_a vddd sg13_lv_pmos w=0.45u l=2u
XMchop_bar_p3 chop_bar enable_b chop_bar_b vddd sg13_lv_pmos w=0.45u l=2u

* estimate wire loads
Cwire_clock_b clock_b vssd 10f
Cwire_enable_b enable_b vssd 10f
Cwire_e1_a e1_a vssd 10f
Cwire_e1_b e1_b vssd 10f
Cwire_e2_a e2_a vssd 10f
Cwire_e2_b e2_b vssd 10f
Cwire_l1_a l1_a vssd 10f
Cwire_l1_b l1_b vssd 10f
Cwire_l2_a l2_a vssd 10f
Cwire_l2_b l2_b vssd 10f
Cwire_d1_a d1_a vssd 10f
Cwire_d1_b d1_b vssd 10f
Cwire_d2_a d2_a vssd 10f
Cwire_d2_b d2_b vssd 10f
Cwire_done1 done1 vssd 10f
Cwire_done2 done2 vssd 10f
Cwire_next next vssd 10f
Cwire_next_b next_b vssd 10f
Cwire_next_b_mid next_b_mid vssd 10f
Cwire_keep_p keep_p vssd 10f
Cwire_keep_n keep_n vssd 10f
Cwire_set set vssd 10f
Cwire_set_a set_a vssd 10f
Cwire_set_b set_b vssd 10f
Cwire_reset reset vssd 10f
Cwire_reset_a reset_a vssd 10f
Cwire_reset_b reset_b vssd 10f
Cwire_chop_a chop_a vssd 10f
Cwire_chop_bar_a chop_bar_a vssd 10f
Cwire_chop_bar_b chop_bar_b vssd 10f

.ends clockgen
