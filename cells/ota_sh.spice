* S/H folded-cascode OTA
.subckt ota_sh inp inn outp outn vcm ph1 ph2 ib en vdda vssa

* take the bias current from the bias block
XMib ib ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA reference; one finger of the folding sources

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

* steer the tail current under common-mode control
XMtail tail cmfb foot_tail vssa sg13_lv_nmos w=0.90u l=20u ng=6 $ 43 nA in 6 units at the nominal voltage
XMfoot_tail foot_tail en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut
XMinp drain_n inp tail vssa sg13_lv_nmos w=20u l=10u $ weak inversion for gm
XMinn drain_p inn tail vssa sg13_lv_nmos w=20u l=10u $ weak inversion for gm

* shield the pair drains
* Without these cascodes the pair's own drain conductance takes a tenth of its signal current
* from the small output branch. Their gates sit on the reference diode, which needs no extra branch.
XMshield_n fold_n ib drain_n vssa sg13_lv_nmos w=20u l=2u $ wide for a low gate-source drop
XMshield_p fold_p ib drain_p vssa sg13_lv_nmos w=20u l=2u $ wide for a low gate-source drop

* fold into the output branches
* The PMOS cascode gates sit on the reference diode too: at 1/200 of the folding density the
* cascode leaves the folding source about 0.15 V at every corner.
XMfold_p fold_p ib vdda vdda sg13_lv_pmos w=2.5u l=40u ng=5 $ 24 nA
XMfold_n fold_n ib vdda vdda sg13_lv_pmos w=2.5u l=40u ng=5 $ 24 nA
XMcascode_p outp ib fold_p vdda sg13_lv_pmos w=12u l=10u $ sparse; PMOS gives most of the output resistance
XMcascode_n outn ib fold_n vdda sg13_lv_pmos w=12u l=10u $ sparse; PMOS gives most of the output resistance

* sink the output branches
* The sinks follow the common-mode control too, so outputs that start high are pulled down fast.
XMsink_p_1 outp cmfb sink_p_1 vssa sg13_lv_nmos w=0.15u l=20u $ 2.4 nA from three units in series
XMsink_p_2 sink_p_1 cmfb sink_p_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMsink_p_3 sink_p_2 cmfb foot_sink_p vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMsink_n_1 outn cmfb sink_n_1 vssa sg13_lv_nmos w=0.15u l=20u $ 2.4 nA from three units in series
XMsink_n_2 sink_n_1 cmfb sink_n_2 vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMsink_n_3 sink_n_2 cmfb foot_sink_n vssa sg13_lv_nmos w=0.15u l=20u $ next unit of the string
XMfoot_sink_p foot_sink_p en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut
XMfoot_sink_n foot_sink_n en vssa vssa sg13_hv_nmos w=1u l=0.45u $ power-down cut

* sense the output common mode
XCsense_p cmfb outp cap_cmim w=15.22u l=15.22u $ 350 fF
XCsense_n cmfb outn cap_cmim w=15.22u l=15.22u $ 350 fF

* refresh the sense charge
* The top plates never float: a PMOS on ph1 low holds them on the outputs through the non-overlap
* gaps, so only the bottom plates float and their switch charge barely moves the refresh voltage.
* The bottom-plate switches are hv because an lv gate 1 V above its channel leaks 0.1 nA into cmfb.
XCrefresh_p refresh_top_p refresh_bottom_p cap_cmim w=21.5u l=21.5u $ 700 fF; a low switched resistance against gate leakage on cmfb
XCrefresh_n refresh_top_n refresh_bottom_n cap_cmim w=21.5u l=21.5u $ 700 fF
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
