* Attenuated-feedback high-pass filter
.subckt hpf inp inn outp outn ph1 ph2 ph1e ph2e chop chop_bar vcm ib en rst fast vdda vssa vddd vssd

* amplify, chopped at fclk/2
Xota sum_n sum_p outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa ota_hpf

* invert ph1 for the summing-node switches
* Long-channel, as in the clock generator: a fast minimum-size edge here stopped the step bench in
* reset at typ (doc/failures.rst).
XMph1_bar_p ph1_bar ph1 vddd vddd sg13_lv_pmos w=0.3u l=1u $ long: edge of a few ns into 5 fF
XMph1_bar_n ph1_bar ph1 vssd vssd sg13_lv_nmos w=0.15u l=1u $ long: edge of a few ns into 5 fF

* invert fast for the slow path
XMslow_p slow fast vddd vddd sg13_lv_pmos w=0.3u l=0.13u $ logic only
XMslow_n slow fast vssd vssd sg13_lv_nmos w=0.3u l=0.13u $ logic only

* couple the input, positive side
* Each capacitor keeps its top plate (PLUS) on the summing node, so the bottom plate's substrate
* capacitance sits on a driven node. A long, narrow device stands for a row of units: it has their
* area and perimeter, so capacitance and mismatch match the drawn array without one node a unit.
XCin_p sum_p inp cap_cmim w=7.648u l=1514.35u $ CIN, 50 units of 350 fF
XCf_p sum_p float_p cap_cmim w=7.649u l=1483.91u $ CF, 49 units: C1 completes the 50 of the ph1 feedback
XCg1_p sum_p g1_p cap_cmim w=15.22u l=15.22u $ CG, the unit that stays in fast mode
XCg49_p sum_p g49_p cap_cmim w=7.649u l=1483.91u $ CG, the 49 units that fast mode parks on vcm
XC1_p sum_p c1_p cap_cmim w=15.22u l=15.22u $ C1, one unit
XC2_p b2_p a2_p cap_cmim w=15.22u l=15.22u $ C2, one unit

* couple the input, negative side
XCin_n sum_n inn cap_cmim w=7.648u l=1514.35u $ CIN, 50 units of 350 fF
XCf_n sum_n float_n cap_cmim w=7.649u l=1483.91u $ CF, 49 units: C1 completes the 50 of the ph1 feedback
XCg1_n sum_n g1_n cap_cmim w=15.22u l=15.22u $ CG, the unit that stays in fast mode
XCg49_n sum_n g49_n cap_cmim w=7.649u l=1483.91u $ CG, the 49 units that fast mode parks on vcm
XC1_n sum_n c1_n cap_cmim w=15.22u l=15.22u $ C1, one unit
XC2_n b2_n a2_n cap_cmim w=15.22u l=15.22u $ C2, one unit

* switch CF: feedback in ph1, floating in ph2, shorted in reset
* Every switch on an output is an lv NMOS of 0.15u x 0.3u. Its gate current loads the output by 0.03 nS
* at fast_hot, against 0.13 nS for 0.3u x 0.5u, where six such switches cost the OTA its 68 dB. A
* minimum lv PMOS loads it less still, but at slow_cold it is 1.2 MOhm at mid-supply: 21 us with CF.
* The outputs stay within 50 mV of vcm, so 0.62 V at slow_cold is the top of their range.
XSf_p float_p ph1 outp vssa sg13_lv_nmos w=0.15u l=0.3u $ 0.17 MOhm at slow_cold and 0.62 V: 3 us with CF
XSf_n float_n ph1 outn vssa sg13_lv_nmos w=0.15u l=0.3u $ same
XSrst_p float_p rst sum_p vssa sg13_lv_nmos w=0.3u l=0.5u $ shorts CF while CIN takes the input
XSrst_n float_n rst sum_n vssa sg13_lv_nmos w=0.3u l=0.5u $ same

* switch C1: sample the output in ph1, give the charge to CG in ph2
* Shorting the two sides' plates in place of a vcm reference keeps common-mode charge off vcm.
XSc1o_p c1_p ph1 outp vssa sg13_lv_nmos w=0.15u l=0.3u $ on an output: least gate current that settles
XSc1o_n c1_n ph1 outn vssa sg13_lv_nmos w=0.15u l=0.3u $ same
XSc1r c1_p ph2 c1_n vssa sg13_lv_nmos w=0.3u l=0.5u $ small cap, small switch

* switch CG unit: feedback in ph2, reset in ph1
XSg1o_p g1_p ph2 outp vssa sg13_lv_nmos w=0.15u l=0.3u $ on an output: least gate current that settles
XSg1o_n g1_n ph2 outn vssa sg13_lv_nmos w=0.15u l=0.3u $ same
XSg1r g1_p ph1 g1_n vssa sg13_lv_nmos w=0.3u l=0.5u $ small cap, small switch

* switch CG rest: feedback in slow ph2, else reset
XSg49o_p g49_p ph2 mid_p vssa sg13_lv_nmos w=0.15u l=0.3u $ its gate current reaches the output in ph2; two in series: 6 us at slow_cold, 0.62 V
XSg49s_p mid_p slow outp vssa sg13_lv_nmos w=0.15u l=0.3u $ in series: open in fast mode
XSg49o_n g49_n ph2 mid_n vssa sg13_lv_nmos w=0.15u l=0.3u $ same as positive side
XSg49s_n mid_n slow outn vssa sg13_lv_nmos w=0.15u l=0.3u $ same
XSg49r g49_p ph1 g49_n vssa sg13_lv_nmos w=0.3u l=0.5u $ reset in ph1
XSg49f g49_p fast g49_n vssa sg13_lv_nmos w=0.3u l=0.5u $ parked in fast mode

* switch C2: sample the opposite output in ph2, deliver to the summing node in ph1
* The cross connection turns the attenuated sample into negative feedback. The summing-node plates
* return to vcm in ph2, which sets the summing nodes' common mode.
XSc2a_p a2_p ph2 outn vssa sg13_lv_nmos w=0.15u l=0.3u $ on an output: least gate current that settles
XSc2a_n a2_n ph2 outp vssa sg13_lv_nmos w=0.15u l=0.3u $ same
XSc2ar a2_p ph1e a2_n vssa sg13_lv_nmos w=0.3u l=0.5u $ opens first at the end of ph1
* The switch onto the summing node is a minimum lv PMOS: its gate current reaches the loop's 57 GOhm,
* and on at fast_hot it draws 0.65 pA with 0.03 pA sigma, against 19 pA with 1.5 pA sigma for an lv
* NMOS of 0.3u x 0.5u (90 mV sigma at the output).
XSc2b_p b2_p ph1_bar sum_p vdda sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area; 1 MOhm at slow_cold, 0.35 us with C2
XSc2b_n b2_n ph1_bar sum_n vdda sg13_lv_pmos w=0.15u l=0.13u $ same
XSc2br_p b2_p ph2e vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ opens first: sets the sample instant
XSc2br_n b2_n ph2e vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ same
.ends hpf
