* Sample-and-hold input buffer
.subckt sh inp inn outp outn ph1 ph2 ph1e ph2e vcm ib en vdda vssa

* amplify
Xota hold_n hold_p amp_p amp_n vcm ph1 ph2 ib en vdda vssa ota_sh

* sample the input against the OTA's own input in ph2
* The reset switch opens first, on ph2e, so the sample holds the OTA offset as well as the input
* and the offset cancels when the capacitor is turned round in ph1.
XCs_p hold_p left_p cap_cmim w=36.5u l=36.5u $ 2 pF: kT/C of the sample
XCs_n hold_n left_n cap_cmim w=36.5u l=36.5u $ same
XSin_p left_p ph2 inp vssa sg13_lv_nmos w=0.3u l=0.5u $ Ron C under 0.2 us
XSin_n left_n ph2 inn vssa sg13_lv_nmos w=0.3u l=0.5u $ same
XSaz_p hold_p ph2e amp_p vssa sg13_lv_nmos w=0.3u l=0.5u $ unity-gain reset
XSaz_n hold_n ph2e amp_n vssa sg13_lv_nmos w=0.3u l=0.5u $ same

* turn the capacitor round in ph1
XSfb_p left_p ph1 amp_p vssa sg13_lv_nmos w=0.3u l=0.5u $ feedback path
XSfb_n left_n ph1 amp_n vssa sg13_lv_nmos w=0.3u l=0.5u $ same

* drive the output in ph1 only, hold it in ph2
XSout_p amp_p ph1 outp vssa sg13_lv_nmos w=0.15u l=0.3u $ 0.17 MOhm at slow_cold: 3 us with CIN; little channel charge left on CIN
XSout_n amp_n ph1 outn vssa sg13_lv_nmos w=0.15u l=0.3u $ same

* estimate wire loads
Cwire_hold_p hold_p vssa 30f
Cwire_hold_n hold_n vssa 30f
Cwire_out_p outp vssa 100f
Cwire_out_n outn vssa 100f
* estimate plate wire loads
* The kit's cap_cmim has no plate parasitic, so a plate that floats between phases would hang on
* switch capacitance alone, and the solver stalls at clock edges. 5 fF stands for its wiring.
Cwire_left_p left_p vssa 5f
Cwire_left_n left_n vssa 5f
.ends sh
