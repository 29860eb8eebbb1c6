* LPF folded-cascode OTA
.subckt ota_lpf inp inn outp outn vcm ph1 ph2 ib en vdda vssa

* take the bias current from the bias block
XMib ib ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA reference

* make the nominal control voltage
* NMOS mirrors are built from 0.15u x 20u units; the diode is a string of units in series, dense
* enough to stay saturated at fast_hot, where the long-channel threshold is near 0.08 V.
XMnominal_source nominal ib vdda vdda sg13_lv_pmos w=0.5u l=160u $ 1.2 nA
XMnominal_1 nominal nominal nominal_1 vssa sg13_lv_nmos w=0.15u l=20u $ six units in series match one tail unit
XMnominal_2 nominal_1 nominal nominal_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_3 nominal_2 nominal nominal_3 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_4 nominal_3 nominal nominal_4 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_5 nominal_4 nominal nominal_5 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMnominal_6 nominal_5 nominal foot_nominal vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_nominal foot_nominal en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* make the NMOS cascode gate voltage
* A dense diode against a sparse cascode leaves the sink about 0.2 V at every corner,
* because the two thresholds cancel; a stacked replica would take 0.35 V of the swing at slow_cold.
XMdense_source bias_cascode_n ib vdda vdda sg13_lv_pmos w=0.5u l=160u $ 1.2 nA
XMdense_1 bias_cascode_n bias_cascode_n dense_1 vssa sg13_lv_nmos w=0.15u l=20u $ six units in series run about 1000x the cascode density
XMdense_2 dense_1 bias_cascode_n dense_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMdense_3 dense_2 bias_cascode_n dense_3 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMdense_4 dense_3 bias_cascode_n dense_4 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMdense_5 dense_4 bias_cascode_n dense_5 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMdense_6 dense_5 bias_cascode_n foot_dense vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_dense foot_dense en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* steer the tail current under common-mode control
XMtail tail cmfb foot_tail vssa sg13_lv_nmos w=0.75u l=20u ng=5 $ 36 nA in 5 units at the nominal voltage
XMfoot_tail foot_tail en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut
XMinp drain_n inp tail vssa sg13_lv_nmos w=10u l=5u $ weak inversion; small gate for the ph1 feedback factor
XMinn drain_p inn tail vssa sg13_lv_nmos w=10u l=5u $ weak inversion; small gate for the ph1 feedback factor

* shield the pair drains
* Without these cascodes the pair's own drain conductance takes a share of its signal current
* from the small output branch. Their gates sit on the reference diode, which needs no extra branch.
XMshield_n fold_n ib drain_n vssa sg13_lv_nmos w=20u l=2u $ wide for a low gate-source drop
XMshield_p fold_p ib drain_p vssa sg13_lv_nmos w=20u l=2u $ wide for a low gate-source drop

* fold into the output branches
* The PMOS cascode gates sit on the reference diode too; a sparse cascode leaves the folding
* source 0.16 to 0.19 V at every corner because the two PMOS thresholds cancel.
XMfold_p fold_p ib vdda vdda sg13_lv_pmos w=4.5u l=80u ng=9 $ 22 nA; fingers twice the reference length
XMfold_n fold_n ib vdda vdda sg13_lv_pmos w=4.5u l=80u ng=9 $ 22 nA; fingers twice the reference length
XMcascode_pp outp ib fold_p vdda sg13_lv_pmos w=24u l=2u $ sparse; short for a small source capacitance
XMcascode_pn outn ib fold_n vdda sg13_lv_pmos w=24u l=2u $ sparse; short for a small source capacitance
XMcascode_np outp bias_cascode_n sink_p vssa sg13_lv_nmos w=15u l=4u $ sparse, deep weak inversion
XMcascode_nn outn bias_cascode_n sink_n vssa sg13_lv_nmos w=15u l=4u $ sparse, deep weak inversion

* sink the output branches
* The sinks follow the common-mode control too, so outputs that start high are pulled down fast.
XMsink_p sink_p cmfb foot_sink_p vssa sg13_lv_nmos w=0.15u l=40u $ 3.5 nA; one short gate keeps its leakage off cmfb
XMsink_n sink_n cmfb foot_sink_n vssa sg13_lv_nmos w=0.15u l=40u $ 3.5 nA; one short gate keeps its leakage off cmfb
XMfoot_sink_p foot_sink_p en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut
XMfoot_sink_n foot_sink_n en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* sense the output common mode
XCsense_p cmfb outp cap_cmim w=11.5u l=11.5u $ 200 fF; light load on the output
XCsense_n cmfb outn cap_cmim w=11.5u l=11.5u $ 200 fF

* refresh the sense charge
* The top plates never float: a PMOS on ph1 low holds them on the outputs through the non-overlap
* gaps, so only the bottom plates float and their switch charge barely moves the refresh voltage.
* The bottom-plate switches are hv because an lv gate 1 V above its channel leaks 0.1 nA into cmfb.
XCrefresh_p refresh_top_p refresh_bottom_p cap_cmim w=15.22u l=15.22u $ 350 fF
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
