* HPF chopped folded-cascode OTA
.subckt ota_hpf inp inn outp outn vcm ph1 ph2 chop chop_bar ib en vdda vssa

* The chopper runs at fclk/2. In state A (chop high) gate_a takes inp and fold_a feeds the outn
* branch; in state B (chop_bar high) both swap, and so do the sinks. Three swaps move the offset and
* flicker of the input pair, the folding sources and the sinks to fclk/2; only the cascodes, which
* reach the input divided by their own gain, stay unchopped. chop and chop_bar are never high
* together and are both low for a short gap at each toggle. The input swap breaks before it makes, so
* the summing nodes never touch; the two swaps that carry bias current make before they break, so no
* branch loses its current in the gap.
*
* Unchopped input-referred offset, sigma at typ, against a budget of 0.13 mV:
*   PMOS cascodes: 2.2 mV um / sqrt(200 um2) x (gds fold + gds pair) / gm      0.005 mV
*   NMOS cascodes: 3.9 mV um / sqrt(80 um2) x gds sink / gm                    0.0005 mV
*   swap switch resistance: 10% of 9.5 kOhm x 14 nA x (gds fold + gds pair) / gm 0.0004 mV
*   leakage on the outputs: under 0.1 pA / gm                                   0.00005 mV
*   all of them with the chopper's charge injection, measured                  0.005 mV
* The first two lines come from the operating point of benches/ota_hpf_gain.sp, the last from
* benches/ota_hpf_chop.sp under 8 mismatch samples (runs/ota_hpf_chop.txt). Held in one chopper state,
* the same samples read 0.6 mV sigma.

* take the bias current from the bias block
* Each reference diode is a stack of two or four of its mirror's units in parallel, so it has the
* unit's W/L and two or four times the area: the branch current, the folding sources' current less
* the pair's, is a small difference of two mirror outputs, and single-unit diodes let it swing by 40%
* under mismatch.
XMib_upper ib_middle ib vdda vdda sg13_lv_pmos w=1u l=40u ng=2 $ 5 nA; two folding-source units, upper half of the diode
XMib_lower ib ib ib_middle vdda sg13_lv_pmos w=1u l=40u ng=2 $ lower half: together one unit's W/L in 80 um2

* make the nominal and NMOS cascode gate voltages in one branch
XMbias_source_upper source_middle ib vdda vdda sg13_lv_pmos w=1u l=40u ng=2 $ 5 nA, a copy of the ib diode
XMbias_source_lower bias_cascode_n ib source_middle vdda sg13_lv_pmos w=1u l=40u ng=2 $ same
XMcascode_replica bias_cascode_n bias_cascode_n nominal vssa sg13_lv_nmos w=0.15u l=10u $ 13x the cascode density: lifts the sink drain above the nominal voltage
XMnominal_1 nominal nominal nominal_1 vssa sg13_lv_nmos w=0.6u l=20u ng=4 $ four units of the tail in parallel, four such in series
XMnominal_2 nominal_1 nominal nominal_2 vssa sg13_lv_nmos w=0.6u l=20u ng=4 $ together one unit's W/L in 48 um2: 0.6 mV sigma
XMnominal_3 nominal_2 nominal nominal_3 vssa sg13_lv_nmos w=0.6u l=20u ng=4 $ same
XMnominal_4 nominal_3 nominal foot vssa sg13_lv_nmos w=0.6u l=20u ng=4 $ same

* hold the nominal voltage against the refresh charge
* In ph1 the refresh plates return the output's common-mode error to this node. On its own gate load that
* charge lifted it by 40 to 60 mV at a wake, the tail tripled, the folding nodes emptied and the transient
* stopped (doc/failures.rst, "Refresh charge on the nominal node").
XCdecouple nominal vssa cap_cmim w=7.957u l=174.683u $ 2.1 pF in six 350 fF units, drawn as a row of them

* invert the chopper state
* hv devices: they switch once a cycle, and hv off-leakage is near 0.3 pA/um.
XMinvert_chop_p chop_inverted chop vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ minimum size
XMinvert_chop_n chop_inverted chop vssa vssa sg13_hv_nmos w=0.3u l=0.45u $ minimum size
XMinvert_chop_bar_p chop_bar_inverted chop_bar vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ minimum size
XMinvert_chop_bar_n chop_bar_inverted chop_bar vssa vssa sg13_hv_nmos w=0.3u l=0.45u $ minimum size

* swap the inputs at the gates
* These switches sit on the summing nodes outside the chopper, on in both clock phases, so their gate
* current reaches the loop's 57 GOhm. An on lv PMOS of minimum size draws 0.65 pA at fast_hot with
* 0.03 pA sigma; the lv NMOS that passes mid-supply (l = 0.5u) draws 11 to 17 pA with 1 pA sigma.
XSinput_a_p gate_a chop_inverted inp vdda sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area; Ron 1 MOhm at slow_cold, 50 ns with the gate side
XSinput_b_n gate_b chop_inverted inn vdda sg13_lv_pmos w=0.15u l=0.13u $ same
XSinput_a_n gate_a chop_bar_inverted inn vdda sg13_lv_pmos w=0.15u l=0.13u $ same
XSinput_b_p gate_b chop_bar_inverted inp vdda sg13_lv_pmos w=0.15u l=0.13u $ same

* steer the tail current
* The tail shares the nominal diode; its large gate holds that node against refresh kicks.
XMtail tail nominal foot vssa sg13_lv_nmos w=3.75u l=20u ng=25 $ 125 nA in 25 units of 0.15u x 20u
XMinput_a fold_a gate_a tail vssa sg13_lv_nmos w=8u l=2u $ 16 um2: weak inversion at 61 nA, 1.98 uA/V (1.83 at fast_hot), 20 fF of gate
XMinput_b fold_b gate_b tail vssa sg13_lv_nmos w=8u l=2u $ same; its offset is chopped, so no more area

* fold into the output branches
* The PMOS cascode gates sit on the ib diode: a sparse cascode leaves the folding
* source 0.17 to 0.2 V at every corner. Wide single lv PMOS fingers show a higher threshold
* in the model, so the cascodes are drawn in 5 um fingers.
XMfold_a fold_a ib vdda vdda sg13_lv_pmos w=8u l=40u ng=16 $ 80 nA by ratio, 76 with 0.16 V across it: the pair's 61 and the branch's 14
XMfold_b fold_b ib vdda vdda sg13_lv_pmos w=8u l=40u ng=16 $ same

* swap the folding nodes at the PMOS cascodes
* Both ends sit 0.15 to 0.19 V below vdda, where an lv PMOS has 0.95 V of drive or more.
XSfold_a_n fold_a chop_bar upper_n vdda sg13_lv_pmos w=0.15u l=0.13u $ 14 nA through 9.5 kOhm at typ
XSfold_b_p fold_b chop_bar upper_p vdda sg13_lv_pmos w=0.15u l=0.13u $ same
XSfold_a_p fold_a chop upper_p vdda sg13_lv_pmos w=0.15u l=0.13u $ same
XSfold_b_n fold_b chop upper_n vdda sg13_lv_pmos w=0.15u l=0.13u $ same

* cascode the outputs
XMcascode_pp outp ib upper_p vdda sg13_lv_pmos w=40u l=5u ng=8 $ sparse, in fingers; most of the output resistance
XMcascode_pn outn ib upper_n vdda sg13_lv_pmos w=40u l=5u ng=8 $ sparse, in fingers; most of the output resistance
XMcascode_np outp bias_cascode_n lower_p vssa sg13_lv_nmos w=8u l=10u ng=2 $ 14 nA (9 at fast_hot) in deep weak inversion
XMcascode_nn outn bias_cascode_n lower_n vssa sg13_lv_nmos w=8u l=10u ng=2 $ same

* swap the sinks at the NMOS cascodes
* Both ends sit at 0.16 to 0.38 V, where an lv NMOS has at least 0.75 V of drive.
XSsink_a_p sink_a chop_bar_inverted lower_p vssa sg13_lv_nmos w=0.15u l=0.13u $ 14 nA through 5 kOhm at typ
XSsink_b_n sink_b chop_bar_inverted lower_n vssa sg13_lv_nmos w=0.15u l=0.13u $ same
XSsink_a_n sink_a chop_inverted lower_n vssa sg13_lv_nmos w=0.15u l=0.13u $ same
XSsink_b_p sink_b chop_inverted lower_p vssa sg13_lv_nmos w=0.15u l=0.13u $ same
XMsink_a sink_a cmfb foot vssa sg13_lv_nmos w=0.45u l=20u ng=3 $ 15 nA in 3 units at the nominal gate voltage; the CMFB trims it to the branch
XMsink_b sink_b cmfb foot vssa sg13_lv_nmos w=0.45u l=20u ng=3 $ same

* cut every branch in power-down
XMfoot foot en vssa vssa sg13_hv_nmos w=2u l=0.45u $ shared foot; 160 nA drops about 1 mV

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
* The switches on the outputs are lv PMOS, on while ph1 is low, so they never overlap the ph1
* sample. An lv NMOS that passes mid-supply (0.3u x 0.5u) draws so much gate current at fast_hot
* that it loads each output by 0.15 nS, which alone would cost the OTA 3 dB of DC gain.
XSshare_top_p refresh_top_p ph1 outp vdda sg13_lv_pmos w=0.15u l=0.13u $ minimum gate area; Ron 1 MOhm at slow_cold, 0.35 us with the 350 fF
XSshare_top_n refresh_top_n ph1 outn vdda sg13_lv_pmos w=0.15u l=0.13u $ same
XSsample_bottom refresh_bottom ph1 nominal vssa sg13_lv_nmos w=0.15u l=0.13u $ minimum size for low gate leakage
XSshare_bottom refresh_bottom ph2 cmfb vssa sg13_lv_nmos w=0.15u l=0.13u $ minimum size for low gate leakage

* estimate wire loads
* The OTA-alone benches (loops, hpfgain, noise) need these; the drawn HPF has its own extracted
* wiring, and LVS compares a copy without them (build/lvs/ota_hpf.spice).
* The refresh plates float between phases. Without some capacitance to ground (the MIM model has
* no bottom-plate parasitic) such islands made the stage transients stop on time-step failures.
Cwire_refresh_top_p refresh_top_p vssa 5f
Cwire_refresh_top_n refresh_top_n vssa 5f
Cwire_refresh_bottom refresh_bottom vssa 5f
* The gates float in the chopper's gap; their wiring counts in the gate-side capacitance.
Cwire_gate_a gate_a vssa 5f
Cwire_gate_b gate_b vssa 5f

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
