* LPF folded-cascode OTA
.subckt ota_lpf inp inn outp outn vcm ph1 ph2 ib en vdda vssa

* take the bias current from the bias block
XMib ib ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA ib

* make the nominal and NMOS cascode gate voltages in one branch
XMbias_source bias_cascode_n ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA; dense enough to keep the nominal diode saturated at fast_hot
XMcascode_replica bias_cascode_n bias_cascode_n nominal vssa sg13_lv_nmos w=2.7u l=4u $ denser than the cascode: lifts the sink drain above the nominal voltage
XMnominal nominal nominal foot vssa sg13_lv_nmos w=0.15u l=20u $ one unit of the tail and sinks

* hold the nominal voltage against the refresh charge
* In ph1 the refresh plates return the output's common-mode error to this node. On its own gate load that
* charge lifted it by 40 to 60 mV at a wake, the tail tripled, the folding nodes emptied and the transient
* stopped (doc/failures.rst, "Refresh charge on the nominal node").
XCdecouple nominal vssa cap_cmim w=36.5u l=36.5u $ 2 pF: a 60 fC kick moves it under 25 mV

* steer the tail current under common-mode control
XMtail tail cmfb foot vssa sg13_lv_nmos w=1.05u l=20u ng=7 $ 35 nA in 7 units at the nominal voltage
XMinp fold_n inp tail vssa sg13_lv_nmos w=10u l=5u $ weak inversion; small gate for the ph1 feedback factor
XMinn fold_p inn tail vssa sg13_lv_nmos w=10u l=5u $ weak inversion; small gate for the ph1 feedback factor

* fold into the output branches
* The PMOS cascode gates sit on the ib diode; a sparse cascode leaves the folding
* source 0.16 to 0.19 V at every corner because the two PMOS thresholds cancel.
XMfold_p fold_p ib vdda vdda sg13_lv_pmos w=4.5u l=80u ng=9 $ 22 nA; fingers twice the ib length
XMfold_n fold_n ib vdda vdda sg13_lv_pmos w=4.5u l=80u ng=9 $ 22 nA; fingers twice the ib length
XMcascode_pp outp ib fold_p vdda sg13_lv_pmos w=24u l=2u $ sparse; short for a small source capacitance
XMcascode_pn outn ib fold_n vdda sg13_lv_pmos w=24u l=2u $ sparse; short for a small source capacitance
XMcascode_np outp bias_cascode_n sink_p vssa sg13_lv_nmos w=15u l=4u $ sparse, deep weak inversion
XMcascode_nn outn bias_cascode_n sink_n vssa sg13_lv_nmos w=15u l=4u $ sparse, deep weak inversion

* sink the output branches
* The sinks follow the common-mode control too, so outputs that start high are pulled down fast.
XMsink_p sink_p cmfb foot vssa sg13_lv_nmos w=0.15u l=20u $ 5 nA, one unit of the tail
XMsink_n sink_n cmfb foot vssa sg13_lv_nmos w=0.15u l=20u $ 5 nA, one unit of the tail

* cut every branch in power-down
XMfoot foot en vssa vssa sg13_hv_nmos w=1u l=0.45u $ shared foot; 50 nA drops under 1 mV

* sense the output common mode
XCsense_p cmfb outp cap_cmim w=11.5u l=11.5u $ 200 fF; light load on the output
XCsense_n cmfb outn cap_cmim w=11.5u l=11.5u $ 200 fF

* refresh the sense charge
* Both bottom plates share one node and one switch per phase. The bottom switches are lv at
* minimum size: at fast_hot their gates leak a few pA onto cmfb, against 0.2 nA at 0.3u x 0.5u.
XCrefresh_p refresh_top_p refresh_bottom cap_cmim w=15.22u l=15.22u $ 350 fF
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
