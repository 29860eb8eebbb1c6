* S/H folded-cascode OTA
.subckt ota_sh inp inn outp outn vcm ph1 ph2 ib en vdda vssa

* take the bias current from the bias block
XMib ib ib vdda vdda sg13_lv_pmos w=0.5u l=40u $ 5 nA ib; one finger of the folding sources

* make the nominal control voltage
XMnominal_source nominal ib vdda vdda sg13_lv_pmos w=0.5u l=80u $ 2.5 nA; dense enough to keep the diode near saturation at fast_hot
XMnominal nominal nominal foot vssa sg13_lv_nmos w=0.15u l=20u $ one unit of the tail and sinks

* hold the nominal voltage against the refresh charge
* In ph1 the refresh plates return the output's common-mode error to this node. On its own gate load that
* charge lifted it by 40 to 60 mV at a wake, the tail tripled, the folding nodes emptied and the transient
* stopped (doc/failures.rst, "Refresh charge on the nominal node").
XCdecouple nominal vssa cap_cmim w=36.5u l=36.5u $ 2 pF: a 60 fC kick moves it under 25 mV

* steer the tail current under common-mode control
* A plain pair cannot work here: long lv NMOS thresholds near 0.1 V would leave it
* 0.1 V of drain-source voltage with its output at its input level, hence the fold.
* The tail is sized for settling into CIN: with half of it the HPF's summing node is still off at the
* end of ph1, and fc rises 6% at fast_hot (doc/failures.rst).
XMtail tail cmfb foot vssa sg13_lv_nmos w=5.1u l=20u ng=34 $ 85 nA in 34 units at the nominal voltage
XMinp fold_n inp tail vssa sg13_lv_nmos w=1u l=0.5u $ weak inversion at W/L 2; 0.5 um2 keeps the gate current on the hold node near 1 pA at fast_hot; offset is sampled away
XMinn fold_p inn tail vssa sg13_lv_nmos w=1u l=0.5u $ same

* fold into the output branches
* The PMOS cascode gates sit on the ib diode: at 1/200 of the folding density the
* cascode leaves the folding source about 0.15 V at every corner.
XMfold_p fold_p ib vdda vdda sg13_lv_pmos w=4.8u l=40u ng=10 $ 48 nA in 10 fingers
XMfold_n fold_n ib vdda vdda sg13_lv_pmos w=4.8u l=40u ng=10 $ 48 nA in 10 fingers
XMcascode_p outp ib fold_p vdda sg13_lv_pmos w=24u l=10u $ sparse; PMOS gives most of the output resistance
XMcascode_n outn ib fold_n vdda sg13_lv_pmos w=24u l=10u $ sparse; PMOS gives most of the output resistance

* sink the output branches
* The sinks follow the common-mode control too, so outputs that start high are pulled down fast.
XMsink_p outp cmfb foot vssa sg13_lv_nmos w=0.3u l=20u ng=2 $ 5 nA, two units of the tail
XMsink_n outn cmfb foot vssa sg13_lv_nmos w=0.3u l=20u ng=2 $ 5 nA, two units of the tail

* cut every branch in power-down
XMfoot foot en vssa vssa sg13_hv_nmos w=2u l=0.45u $ shared foot; 108 nA drops under 1 mV

* sense the output common mode
XCsense_p cmfb outp cap_cmim w=15.22u l=15.22u $ 350 fF
XCsense_n cmfb outn cap_cmim w=15.22u l=15.22u $ 350 fF

* refresh the sense charge
* Both bottom plates share one node and one switch per phase. The bottom switches are lv at
* minimum size: at fast_hot their gates leak a few pA onto cmfb, against 0.2 nA at 0.3u x 0.5u.
XCrefresh_p refresh_top_p refresh_bottom cap_cmim w=21.5u l=21.5u $ 700 fF; halves the error each cycle
XCrefresh_n refresh_top_n refresh_bottom cap_cmim w=21.5u l=21.5u $ 700 fF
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
