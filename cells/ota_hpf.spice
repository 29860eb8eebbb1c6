* HPF folded-cascode OTA
.subckt ota_hpf inp inn outp outn vcm ph1 ph2 ib en vdda vssa

* take the bias current from the bias block
XMib ib ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA ib; one finger of the folding sources

* make the nominal and NMOS cascode gate voltages in one branch
XMbias_source bias_cascode_n ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA; dense enough to keep the nominal diode saturated at fast_hot
XMcascode_replica bias_cascode_n bias_cascode_n nominal vssa sg13_lv_nmos w=0.15u l=10u $ 13x the cascode density: lifts the sink drain above the nominal voltage
XMnominal nominal nominal foot vssa sg13_lv_nmos w=0.15u l=20u $ one unit of the tail and sinks

* steer the tail current
* The tail shares the nominal diode; its large gate holds that node against refresh kicks.
XMtail tail nominal foot vssa sg13_lv_nmos w=2.7u l=20u ng=18 $ 90 nA in 18 units of 0.15u x 20u
XMinp fold_n inp tail vssa sg13_lv_nmos w=20u l=10u $ weak inversion; 200 um2 for offset
XMinn fold_p inn tail vssa sg13_lv_nmos w=20u l=10u $ weak inversion; 200 um2 for offset

* fold into the output branches
* The PMOS cascode gates sit on the ib diode: a sparse cascode leaves the folding
* source 0.17 to 0.2 V at every corner. Wide single lv PMOS fingers show a higher threshold
* in the model, so the cascodes are drawn in 5 um fingers.
XMfold_p fold_p ib vdda vdda sg13_lv_pmos w=7.0u l=40u ng=14 $ 67 nA; moderate inversion for low gm
XMfold_n fold_n ib vdda vdda sg13_lv_pmos w=7.0u l=40u ng=14 $ 67 nA; moderate inversion for low gm
XMcascode_pp outp ib fold_p vdda sg13_lv_pmos w=40u l=5u ng=8 $ sparse, in fingers; most of the output resistance
XMcascode_pn outn ib fold_n vdda sg13_lv_pmos w=40u l=5u ng=8 $ sparse, in fingers; most of the output resistance
XMcascode_np outp bias_cascode_n sink_p vssa sg13_lv_nmos w=8u l=10u ng=2 $ 21 nA in deep weak inversion
XMcascode_nn outn bias_cascode_n sink_n vssa sg13_lv_nmos w=8u l=10u ng=2 $ 21 nA in deep weak inversion
XMsink_p sink_p cmfb foot vssa sg13_lv_nmos w=0.6u l=20u ng=4 $ 20 nA in 4 units at the nominal gate voltage
XMsink_n sink_n cmfb foot vssa sg13_lv_nmos w=0.6u l=20u ng=4 $ 20 nA in 4 units at the nominal gate voltage

* cut every branch in power-down
XMfoot foot en vssa vssa sg13_hv_nmos w=2u l=0.45u $ shared foot; 140 nA drops about 1 mV

* sense the output common mode
XCsense_p cmfb outp cap_cmim w=15.22u l=15.22u $ 350 fF
XCsense_n cmfb outn cap_cmim w=15.22u l=15.22u $ 350 fF

* refresh the sense charge
* Both bottom plates share one node and one switch per phase. The bottom switches are lv at
* minimum size: at fast_hot their gates leak a few pA onto cmfb, against 0.2 nA at 0.3u x 0.5u.
XCrefresh_p refresh_top_p refresh_bottom cap_cmim w=15.22u l=15.22u $ 350 fF; halves the error each cycle
XCrefresh_n refresh_top_n refresh_bottom cap_cmim w=15.22u l=15.22u $ 350 fF
XSsample_top_p refresh_top_p ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ l=0.5u: lower threshold, passes mid-supply at slow_cold
XSsample_top_n refresh_top_n ph1 vcm vssa sg13_lv_nmos w=0.3u l=0.5u $ l=0.5u: lower threshold, passes mid-supply at slow_cold
XSshare_top_p refresh_top_p ph2 outp vssa sg13_lv_nmos w=0.3u l=0.5u $ l=0.5u: lower threshold, passes mid-supply at slow_cold
XSshare_top_n refresh_top_n ph2 outn vssa sg13_lv_nmos w=0.3u l=0.5u $ l=0.5u: lower threshold, passes mid-supply at slow_cold
XSsample_bottom refresh_bottom ph1 nominal vssa sg13_lv_nmos w=0.15u l=0.13u $ minimum size for low gate leakage
XSshare_bottom refresh_bottom ph2 cmfb vssa sg13_lv_nmos w=0.15u l=0.13u $ minimum size for low gate leakage

* estimate wire loads
* The refresh plates float between phases. Without some capacitance to ground (the MIM model has
* no bottom-plate parasitic) such islands made the stage transients stop on time-step failures.
Cwire_refresh_top_p refresh_top_p vssa 5f
Cwire_refresh_top_n refresh_top_n vssa 5f
Cwire_refresh_bottom refresh_bottom vssa 5f

* hold the outputs at vcm while disabled
* With the clocks running and the OTA off, the capacitor network would pump floating plates past the
* rails; parked at vcm it stays at mid-supply. In full power-down vcm itself is parked at vdda.
XMpark_p outp en vcm vdda sg13_lv_pmos w=0.3u l=0.13u $ on at Vgs -0.57 V even at slow_cold; off at en = vdda
XMpark_n outn en vcm vdda sg13_lv_pmos w=0.3u l=0.13u $ same

* turn the sources off while disabled
* With the bias running and this OTA off, its sources would feed branches whose feet are open and push
* their nodes past vdda. The bias current then flows from vdda through this switch.
XMpark_reference ib en vdda vdda sg13_hv_pmos w=0.3u l=0.45u $ hv: 0.1 pA off-leakage into the 5 nA reference
.ends
