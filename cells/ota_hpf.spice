* HPF folded-cascode OTA
.subckt ota_hpf inp inn outp outn vcm ph1 ph2 ib en vdda vssa

* take the bias current from the bias block
XMib ib ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA reference; one finger of the folding sources

* make the tail gate voltage
* NMOS mirrors are built from 0.15u x 20u units. A diode is a string of units in series, which sets
* its density high enough to stay saturated at fast_hot, where the long-channel threshold is near 0.08 V.
XMbias_n_source bias_n ib vdda vdda sg13_lv_pmos w=0.5u l=80u $ 2.4 nA, half the reference
XMbias_n_1 bias_n bias_n bias_n_1 vssa sg13_lv_nmos w=0.15u l=20u $ three units in series match one tail unit
XMbias_n_2 bias_n_1 bias_n bias_n_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMbias_n_3 bias_n_2 bias_n foot_bias_n vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_bias_n foot_bias_n en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* make the nominal sink gate voltage for the refresh caps
* Keep this diode apart from bias_n: the refresh caps kick it every ph1, and a kicked tail gate
* drags the output common mode away from vcm.
XMnominal_source nominal ib vdda vdda sg13_lv_pmos w=0.5u l=160u $ 1.2 nA
XMnominal_1 nominal nominal nominal_1 vssa sg13_lv_nmos w=0.15u l=20u $ six units in series match one sink unit
XMnominal_2 nominal_1 nominal nominal_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_3 nominal_2 nominal nominal_3 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_4 nominal_3 nominal nominal_4 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_5 nominal_4 nominal nominal_5 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_6 nominal_5 nominal foot_nominal vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_nominal foot_nominal en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* make the NMOS cascode gate voltage
XMcascode_n_source bias_cascode_n ib vdda vdda sg13_lv_pmos w=0.5u l=80u $ 2.4 nA
XMcascode_n_replica bias_cascode_n bias_cascode_n stack_n vssa sg13_lv_nmos w=0.45u l=10u $ at the NMOS cascode density
XMstack_n_1 stack_n stack_n stack_n_1 vssa sg13_lv_nmos w=0.15u l=20u $ six units in series at 2x the sink density leave the sink 0.17 to 0.36 V
XMstack_n_2 stack_n_1 stack_n stack_n_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMstack_n_3 stack_n_2 stack_n stack_n_3 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMstack_n_4 stack_n_3 stack_n stack_n_4 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMstack_n_5 stack_n_4 stack_n stack_n_5 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMstack_n_6 stack_n_5 stack_n foot_cascode_n vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_cascode_n foot_cascode_n en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* make the PMOS cascode gate voltage
XMstack_p stack_p stack_p vdda vdda sg13_lv_pmos w=1.2u l=20u $ 1/8 the folding density; leaves the folding source 0.2 to 0.37 V
XMcascode_p_replica bias_cascode_p bias_cascode_p stack_p vdda sg13_lv_pmos w=0.5u l=10u $ at the PMOS cascode density
XMcascode_p_sink_1 bias_cascode_p bias_n cascode_p_sink_1 vssa sg13_lv_nmos w=0.15u l=20u $ 2.4 nA, a copy of the bias_n string
XMcascode_p_sink_2 cascode_p_sink_1 bias_n cascode_p_sink_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMcascode_p_sink_3 cascode_p_sink_2 bias_n foot_cascode_p vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_cascode_p foot_cascode_p en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* steer the tail current
XMtail tail bias_n foot_tail vssa sg13_lv_nmos w=1.95u l=20u ng=13 $ 92 nA in 13 units
XMfoot_tail foot_tail en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut
XMinp fold_n inp tail vssa sg13_lv_nmos w=20u l=10u $ weak inversion; 200 um2 for offset
XMinn fold_p inn tail vssa sg13_lv_nmos w=20u l=10u $ weak inversion; 200 um2 for offset

* fold into the output branches
XMfold_p fold_p ib vdda vdda sg13_lv_pmos w=7.0u l=40u ng=14 $ 67 nA; moderate inversion for low gm
XMfold_n fold_n ib vdda vdda sg13_lv_pmos w=7.0u l=40u ng=14 $ 67 nA; moderate inversion for low gm
XMcascode_pp outp bias_cascode_p fold_p vdda sg13_lv_pmos w=4u l=10u $ PMOS gives most of the output resistance
XMcascode_pn outn bias_cascode_p fold_n vdda sg13_lv_pmos w=4u l=10u $ PMOS gives most of the output resistance
XMcascode_np outp bias_cascode_n sink_p vssa sg13_lv_nmos w=4u l=10u $ 21 nA in weak inversion
XMcascode_nn outn bias_cascode_n sink_n vssa sg13_lv_nmos w=4u l=10u $ 21 nA in weak inversion
XMsink_p sink_p cmfb foot_sink_p vssa sg13_lv_nmos w=0.45u l=20u ng=3 $ 21 nA in 3 units at the nominal gate voltage
XMsink_n sink_n cmfb foot_sink_n vssa sg13_lv_nmos w=0.45u l=20u ng=3 $ 21 nA in 3 units at the nominal gate voltage
XMfoot_sink_p foot_sink_p en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut
XMfoot_sink_n foot_sink_n en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* sense the output common mode
XCsense_p cmfb outp cap_cmim w=15.22u l=15.22u $ 350 fF
XCsense_n cmfb outn cap_cmim w=15.22u l=15.22u $ 350 fF

* refresh the sense charge
* The top plates never float: a PMOS on ph1 low holds them on the outputs through the non-overlap
* gaps, so only the bottom plates float and their switch charge barely moves the refresh voltage.
* The bottom-plate switches are hv because an lv gate 1 V above its channel leaks 0.1 nA into cmfb.
XCrefresh_p refresh_top_p refresh_bottom_p cap_cmim w=15.22u l=15.22u $ 350 fF; halves the error each cycle
XCrefresh_n refresh_top_n refresh_bottom_n cap_cmim w=15.22u l=15.22u $ 350 fF
XSsample_top_p refresh_top_p ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.2u $ passes mid-supply at slow_cold
XSsample_top_n refresh_top_n ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.2u $ passes mid-supply at slow_cold
XSsample_bottom_p refresh_bottom_p ph1 nominal vssa sg13_hv_nmos w=0.3u l=0.45u $ 190 kOhm at slow_cold
XSsample_bottom_n refresh_bottom_n ph1 nominal vssa sg13_hv_nmos w=0.3u l=0.45u $ 190 kOhm at slow_cold
XSshare_top_p refresh_top_p ph2 outp vssa sg13_lv_nmos w=0.3u l=0.2u $ passes mid-supply at slow_cold
XSshare_top_n refresh_top_n ph2 outn vssa sg13_lv_nmos w=0.3u l=0.2u $ passes mid-supply at slow_cold
XShold_top_p refresh_top_p ph1 outp vdda sg13_lv_pmos w=0.3u l=0.2u $ on while ph1 is low
XShold_top_n refresh_top_n ph1 outn vdda sg13_lv_pmos w=0.3u l=0.2u $ on while ph1 is low
XSshare_bottom_p refresh_bottom_p ph2 cmfb vssa sg13_hv_nmos w=0.3u l=0.45u $ 190 kOhm at slow_cold
XSshare_bottom_n refresh_bottom_n ph2 cmfb vssa sg13_hv_nmos w=0.3u l=0.45u $ 190 kOhm at slow_cold
.ends
