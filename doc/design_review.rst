Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each
finding below gives the failing case, its severity, the fix, and the test or run that covers it. A second
reading of the plan added the case at the end.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The attenuated feedback is noisier than the resistor it replaces. C2 takes two kT/C samples a
       cycle and the loop carries them to the output with a DC gain of CG/C1 = 50. With a 100 fF unit
       this alone is 204 uVrms in band, over the 150 uVrms limit; a flat 16% fold through C2/CIN reads
       2 uV and would pass it.
     - serious
     - HPF unit of 350 fF with the specified unit counts (CF = 17.5 pF). The noise bench takes every
       term through its own discrete-time transfer.
     - noise row at 27 C and 70 C (missed: 169.0 uVrms at 70 C unchopped, flicker of the HPF OTA, see doc/failures.rst);
       the C2 term checked once against a seeded transient run of the transistor HPF and LPF stages with
       kT/C2 injected by trrandom (make c2check, runs/c2_noise_check.txt), with a third source at the HPF
       OTA's input and CIN floating in ph2: the run's output is 0.993 times the noise script's transfer
       from C2, 0.997 and 1.000 times its transfers from the summing nodes at the end of ph1 and of ph2,
       with 0.3% of it left unexplained
   * - 2
     - Switch leakage acts as a conductance beside the 17.5 pS loop and moves the corner. An off switch
       with 50 mV across it at ff, 70 C can pass about 1 pS.
     - serious
     - Summing nodes, CF's floating plate and the S/H hold nodes sit at mid-supply and use lv NMOS
       switches (l = 0.5 um) with the gate at 0 V, so at least 0.55 V of reverse drive at fast_hot.
     - own rows switch_off_conductance (0.15 pS) and switch_leak_difference (0.2 pA) at fast_hot,
       bench switchleak; hp_corner at fast_hot
   * - 3
     - ph1 also settles a full step (from vout/50 back to vout), and the corner is sensitive to every
       settling error that the switch arrangement loses.
     - serious
     - Both phases budgeted with their real feedback factors and loads; the sensitivity is measured.
     - hpstep with the HPF bias at 0.7 times nominal (runs/hpstep_bias70.txt: fc moved +9.3%, against 2%,
       open); hp_corner
   * - 4
     - Separate whole-circuit benches with their own wake-ups exceed the CPU budget.
     - serious
     - One chain bench a corner, two runs (20 mV DC wake with the tone windows, and the 0 V twin).
     - CPU seconds per cycle recorded in the README; CI wall time printed by .ci/run
   * - 5
     - A S/H gain of 40 dB gives 1.1 to 1.2% gain error.
     - minor
     - S/H OTA gain at least 46 dB; the S/H also cancels its own offset by sampling against the OTA
       input.
     - loops bench (sh_gain_db); chain gain_20hz at every corner
   * - 6
     - The LPF ratio holds only for the non-delayed lossy integrator; the delayed form droops 0.9 dB at
       200 Hz.
     - minor
     - Non-delayed form, CR2 : CF2 : CIN2 = 2 : 3 : 20 units of 100 fF.
     - chain droop_200hz at every corner
   * - 7
     - Pulled gates leave tens of nA at ff, 70 C in power-down, and a clock generator stopped mid-edge
       draws uA.
     - minor (stretch row)
     - hv NMOS foot devices cut every vdda branch; en_bias clamps the starved node and both phases.
     - chain ipd_na at fast_hot (stretch row)
   * - 8
     - The 20 Hz gain is only measured on the schematic chain, but must hold with the extracted HPF. A
       1 pF layout capacitance across CF takes 0.48 dB off the gain while moving the corner only 6%.
     - serious
     - The chain runs the drawn HPF's extracted netlist (capacitance only) at every corner: 20 Hz gain
       19.89 / 19.90 / 19.81 dB at typ / slow_cold / fast_hot (signoff sim of chain on commit 2af1cab).
     - gain_20hz at every corner, extracted

Review of the first landing
---------------------------

The first transistor cut was read as at a design review and its open failures were measured on copies.
Rows 9 to 16 come from that reading, rows 17 to 20 from a second reading of the changed plan. "Open"
means that the fix is planned but not built, and the row that covers it stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The chain bench stopped within 75 cycles of wake. The clock generator's slow ramps crossed plain
       inverters inside one time step, and the OTAs' switched CMFB took part.
     - serious
     - Clock generator with RC ramps and long-channel logic whose edges take a few ns; every bench clock
       listed edge by edge; chain from uic with a supply ramp, 1 us maximum step; no retry anywhere;
       2 pF on each OTA's nominal node, since the CMFB refresh charge at wake lifted it and starved the
       folds (doc/failures.rst)
     - clockgen bench and its rows at every corner; chain at every corner
   * - 10
     - One copy of the front end costs about five times its CPU budget.
     - serious
     - Runs A and B as two one-thread processes side by side. The budget itself is not met (README,
       CPU time).
     - CPU seconds a cycle printed by the chain, hpstep and clockgen benches; cpu_budget in
       signoff/pending
   * - 11
     - The HPF OTA's offset, times CG/C1 and the LPF's 10, fills the output swing under mismatch.
     - serious
     - HPF OTA chopped at fclk/2 (cells/ota_hpf.spice), the state from the clock generator's
       divide-by-two; each OTA's nominal node held by 2 pF against the CMFB refresh charge at wake, which
       had stopped two seeds at typ and added about 20 mV at fast_hot. 9.44 mV at 3 sigma at fast_hot
       on the schematic (signoff sim of hpstep on commit 5ef2a8a); 21.18 mV on the extracted HPF (CI
       run of commit 18689b6), open.
     - hpf_offset row (hpstep offset_mv, typ and fast_hot, 8 seeds)
   * - 12
     - The noise estimate multiplied the flicker term twice and missed the ph1 white sample, the S/H
       OTA's second hold and the LPF OTA.
     - serious
     - Each term through its own two-instant transfer (tacvel/noise.py): the HPF OTA's samples at the end
       of ph1 and of ph2, the S/H's u1 - u2, the LPF OTA at the end of ph2 and of the next ph1, each loop
       from the loops bench at the same temperature; the chopped flicker moves to fclk/2. Noise 140.1 and
       149.3 uVrms at 27 and 70 C (signoff sim on commit f7af346, schematic).
     - noise row; tests/test_noise.py, each term against a hand-derived answer
   * - 13
     - Gate tunnelling current of lv devices on the summing nodes and outputs moves the corner at
       fast_hot (0.166 Hz typ, 0.190 Hz fast_hot).
     - serious
     - C2's summing-node switch a minimum lv PMOS, chopper input switches minimum lv PMOS, output
       switches 0.15u x 0.3u lv NMOS: fc 0.1660 / 0.1605 / 0.1758 Hz on the extracted HPF, loaded gain
       73.1 dB at fast_hot (CI run of commit 18689b6).
     - hp_corner at every corner; hpf_loaded_gain (benches/ota_hpf_gain.sp); switchleak with gate current
   * - 14
     - The corner depends on ph1 settling (+9.3% at 0.7 times the HPF bias).
     - serious
     - Chopped OTA with a PMOS summing-node switch on C2 and CIN fed through one switch: fc moves +1.95% at 0.7
       times the HPF bias at typ (signoff sim of hpstep on the cells of commit 5ef2a8a), inside the
       plan's 2% with almost no margin.
     - runs/hpstep_bias70.txt; hp_corner
   * - 15
     - The step bench drives CIN's lower plate in ph2, the product does not.
     - minor
     - hpstep feeds CIN from the S/H cell, which holds it in ph2. The loops bench's HPF ph2 network
       floats CIN and CF behind their plates' wiring.
     - hpstep; loops
   * - 16
     - Figures without a record; a fast-settle window shorter than one fast time constant; the CM loop
       measured through an ideal source; floating nodes in power-down.
     - minor
     - Fast-settle window of 130 cycles, 2.6 fast time constants, set from the 12 mV that the 40-cycle
       window left at the output (chain, typ). Power-down nodes: open, the chain starts with uic.
     - chain settle_cycles
   * - 17
     - A chopper at the gates and folding nodes only leaves the sinks and folding sources unchopped.
     - serious
     - Swaps at the gates, between folding nodes and PMOS cascodes, between sinks and NMOS cascodes; the
       offset budget by named device in cells/ota_hpf.spice.
     - hpf_offset; noise
   * - 18
     - Gate current of the chopper's input switches sets the offset.
     - serious
     - Minimum lv PMOS on the summing nodes; the S/H input pair cut to 0.5 um2. switch_leak_difference
       0.130 pA at 3 sigma of 8 seeds at fast_hot (signoff sim on commit f7af346, schematic).
     - switchleak under 8 mismatch samples at fast_hot; hpf_offset
   * - 19
     - The chopper adds a kT/C term from the input's gate-side capacitance.
     - serious
     - 16 um2 input pair, about 50 fF gate side; the noise bench reads Cgg from the chopped OTA's input
       and prints the term chopper_ktc, 44 uVrms at 70 C.
     - noise; tests/test_noise.py (chopper term against kT (CG/C1)/CF Cgg/C2)
   * - 20
     - Powering run B down saves no CPU, since both copies step together.
     - serious
     - The chain bench runs A and B as two one-thread ngspice processes, each in its own folder.
     - chain bench (scripts/chain_bench.py)
   * - 21
     - The S/H settles into CIN too slowly at fast_hot, so the HPF's summing-node error at the end of
       ph1 raises fc to 0.189 Hz.
     - minor
     - S/H OTA at twice its currents, 0.15u x 0.3u output switch: 0.179 Hz (runs/hpstep_sh.txt).
     - hp_corner, hpstep fed by the S/H
