* Tacvel bias and vcm reference

.subckt bias iref en_bias ib_sh ib_hpf ib_lpf vcm vdda vssa

* mirror the reference 2:1 into three sinks
XMreference_a iref iref foot vssa sg13_hv_nmos w=2u l=20u $ hv: flat output current from 0.2 V up; long for matching
XMreference_b iref iref foot vssa sg13_hv_nmos w=2u l=20u $ second half of the 10 nA diode
XMsink_sh ib_sh iref foot vssa sg13_hv_nmos w=2u l=20u $ one unit, 5 nA
XMsink_hpf ib_hpf iref foot vssa sg13_hv_nmos w=2u l=20u $ one unit, 5 nA
XMsink_lpf ib_lpf iref foot vssa sg13_hv_nmos w=2u l=20u $ one unit, 5 nA

* cut the mirror in power-down
XMcut_mirror foot en_bias vssa vssa sg13_hv_nmos w=1u l=0.45u $ shared foot; 25 nA drops well under 1 mV

* park the reference at vssa in power-down
* The bench current then flows to ground and none of it returns through vdda.
XMinvert_p enable_b en_bias vdda vdda sg13_lv_pmos w=0.15u l=1u $ inverts en_bias; long for low leakage
XMinvert_n enable_b en_bias vssa vssa sg13_lv_nmos w=0.15u l=1u $ same
XMpark iref enable_b vssa vssa sg13_hv_nmos w=0.3u l=0.45u $ hv: off-leakage a few pA at fast_hot

* split the supply for vcm
XMstack_top vcm vcm vdda vdda sg13_lv_pmos w=0.3u l=200u $ 5 nA typ (2.3 slow_cold, 9.5 fast_hot): vcm recovers within a cycle; bulk on source
XMstack_bottom stack_foot stack_foot vcm vcm sg13_lv_pmos w=0.3u l=200u $ equal to the top device, in its own well
XMcut_stack stack_foot en_bias vssa vssa sg13_hv_nmos w=1u l=0.45u $ cuts the stack in power-down

* park vcm at vdda in power-down
* A floating vcm left the power-down operating point to gmin and failed to converge.
XMpark_vcm vcm en_bias vdda vdda sg13_hv_pmos w=0.3u l=0.45u $ hv: off-leakage a few pA at fast_hot

* decouple vcm
XCvcm_a vcm vssa cap_cmim w=36.5u l=36.5u $ 2 pF; with the second, holds vcm against switch charge
XCvcm_b vcm vssa cap_cmim w=36.5u l=36.5u $ 2 pF

.ends bias
