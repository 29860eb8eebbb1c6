Design failures
===============

Each entry gives what failed, the cause and the fix. Figures name the run that showed them.

Floating plates stopped the transient
-------------------------------------
The HPF step bench and the chain bench stopped with "Timestep too small" at a random clock edge (2 ms to
87 ms into the run, depending on corner and solver options) once the OTAs were transistors. The kit's
cap_cmim has no plate parasitic, so every capacitor plate that floats between phases (C2, C1, CG, CF's
floating plate, the LPF's CIN2 and CR2, the S/H sample plates, the CMFB refresh plates) hung on switch
junction and gate-overlap capacitance alone, and each clock edge kicked it by a large part of the supply.
Solver options (KLU, rshunt, tolerances) only moved the failure. Each such plate now carries a 5 fF wiring
estimate to vssa, and the OTAs' refresh switches are plain lv NMOS on ph1 and ph2 (an earlier PMOS hold
switch overlapped them at every ph1 edge). The chain bench still stopped within two cycles of wake, at a
clock edge. There the bias and the clocks run while the OTAs are still off, and the switched capacitors
pumped floating plates up to 1.4 V to 1.5 V (S/H hold nodes, HPF C2 plates), past the supply, so the
switch junctions conducted forward. A disabled OTA now parks its outputs at vcm with an lv PMOS, which
keeps the network at mid-supply, and the top cell carries 20 fF wire loads on clk, iref and every control
line.

Common-mode charge dragged vcm at enable
---------------------------------------
In the first start-up run (startup bench, typ) vcm fell from 0.6 V to 0.28 V when the OTAs were enabled and
took 14 cycles to return, so every output common mode took as long. CG's 17.5 pF plates were reset to vcm in
ph1 and carried the outputs' common-mode error onto vcm, which is only a 2 pF node fed by a sub-nA divider.
C1, CG and the LPF's CR2 and input plates are now reset by shorting the two sides to each other, which removes
the same differential charge and puts no common-mode charge on vcm. Only C2 and the LPF input's bottom plates
still return to vcm, and they set the summing nodes' common mode.

HPF flicker noise through the attenuated loop
---------------------------------------------
The first noise estimate (noise bench, typ, 70 C) was 221 uVrms against the 150 uVrms limit, of which
180 uVrms was flicker noise of the HPF OTA. That estimate multiplied the flicker by the ph2 noise gain on
top of the loop gain. With each term through its own two-instant transfer (runs/noise_estimate.txt), the
unchopped first cut reads 157.1 uVrms at 27 C and 169.0 uVrms at 70 C, of which the HPF OTA's flicker is
84.1 and 91.8 uVrms: the OTA's low-frequency input noise enters where C2 returns to the summing node,
exactly as its offset does, and the loop gives it the gain CG/C1 = 50 below the corner. Only 21% of that
flicker power comes from the input pair (43% from the sinks, 36% from the folding sources). This is open
until the chopped HPF OTA lands, which moves the flicker of every device inside the chopper to fclk/2: with
the chopped OTA of branch issue6-ota the same bench reads 139.7 uVrms at 27 C and 148.8 uVrms at 70 C, with
the chopper's kT/C term 44 uVrms for its 50 fF gate-side capacitance (runs/noise_estimate.txt).

HPF corner high at fast_hot
---------------------------
The step bench (CI run of commit 6d2a10f, schematic) gives fc = 0.190 Hz at fast_hot against the 0.183 Hz
limit (0.166 Hz at typ, 0.163 Hz at slow_cold). With the HPF OTA replaced by an ideal one of the same gm
the corner was still 0.183 Hz, and it followed the ff transistor corner (0.178 Hz at ff and 27 C, 0.167 Hz
at tt and 70 C), not the temperature or the MIM corner; these three figures come from scratch runs on
copies of the step bench during the first landing, which were not kept. The review of the first landing
traced it to gate tunnelling current of the thin-oxide devices on the summing nodes, which is largest at
ff. Fix: C2's summing-node switch and the chopper's input switches are minimum lv PMOS, which tunnel less
than NMOS, and the HPF's output switches are 0.15u x 0.3u lv NMOS; with the chopped OTA the corner is
0.1627 / 0.1607 / 0.1693 Hz at typ / slow_cold / fast_hot (signoff sim of hpstep on commit f7af346,
schematic).

HPF settling margin
-------------------
At 0.7 times the nominal bias the corner at typ moves from 0.166 Hz to 0.182 Hz (+9.3%), against the plan's
2%. The corner was still set partly by incomplete settling in each phase. Fix: the chopped OTA, a PMOS
summing-node switch on C2 and CIN fed through one lv NMOS switch on ph1, so CIN's lower plate floats
in ph2 as it does behind the S/H: the corner now moves +1.95% (runs/hpstep_bias70.txt), inside the 2%
with almost no margin.

Chain bench stops during start-up
---------------------------------
The first chain bench stopped with "Timestep too small" within about 75 cycles of wake in every attempt
at typ. A wrapper around the kit's compiled PSP model that reported its terminal voltages showed how: a Newton
iteration throws a node by volts to kV, the model's junction terms overflow, and the solution turns to
NaN. The models have no Newton limiting, and after a rejected step ngspice linearizes the OSDI devices at
the last failed iterate rather than at the last accepted solution, so no smaller step recovers. One
divergent Newton solve is therefore fatal, and the fix is to keep every solve close to the last solution.
Four faults did not.

- The clock generator's 5 nA linear ramps crossed plain inverters inside one time step, and a whole
  cascade of gates had to flip in one solve. Positive feedback on the ramp (a PMOS pulled up by the
  inverter, or a Schmitt trigger) stopped too: over a long step the regenerative loop has two
  solutions, and in one run the non-overlap ramp jumped to its other state in a single 34 ns step. The
  clock generator now charges each delay capacitor through a long PMOS in triode, so the ramp bends over
  near its threshold and the step control sees the crossing coming, and its logic is long-channel with
  10 fF on each node, so that no edge is faster than a few ns.
- ngspice 45's pulse source misses some of its own edges as breakpoints (16 of 196 rising edges in a
  test deck, with or without a delay), so a 10 ns clock edge landed inside a 0.2 us step. Every clock
  that a bench drives is now a piecewise-linear source with each edge listed: the chain runner writes
  the clk source, and scripts/write_bench_clocks.py writes the bench phases. With that alone the HPF
  step bench ran all eight mismatch samples at typ, where three of eight had stopped. The clock
  generator's own bench kept a pulse clk until the divide-by-two for the chopper changed its step
  pattern and it stopped at fast_hot on the clk edge of cycle 29; it now takes benches/include/clk.inc
  from the same script and runs at every corner (runs/chopper.txt).
- In power-down the switched plates and the disabled OTAs have no DC path, so the operating point
  failed and left NaN behind. The chain starts from zero with uic and ramps its supplies over 10 us.
- Large steps while an OTA wakes. With a 5 us or 20 us maximum step every run stopped within 30 cycles
  of wake, as the S/H or the HPF started; with 2 us, one run in two; with 1 us and the default
  truncation tolerance of 7, the slow_cold runs stopped at the HPF's wake. The chain runs with a 1 us
  maximum step and the tolerance of 1 that d_cosim sets, which costs CPU time (see the README).

Clock rows stopped on a missing supply
--------------------------------------
The CI run of commit 597166e stopped the rows clock_nonoverlap and clock_early_lead before simulating
them: every corner sets vdd, and the clockgen bench never uses it, since the clock generator runs from
vddd alone. Both rows now give that as their reason. The same error had failed the CI run of commit
4d8541c.

Gate current of the hold and summing nodes under mismatch
---------------------------------------------------------
The switch leakage bench first held every switch as an lv NMOS with its gate low and ran without
mismatch, so it read zero difference by symmetry. Counting gate current, on and off, of every device on
each high-impedance node, with each device kept as one instance through its clock and chopper states,
gave at fast_hot under 8 mismatch samples (switchleak bench, schematic): 41 pA a summing node with the
first cut's NMOS switch onto the summing node, and 278 pA on each S/H hold node from the S/H OTA's 200 um2
input pair, whose side difference came to 2.3 pA at 3 sigma against 0.2 pA. C2's summing-node switch is
now a minimum lv PMOS, the chopped input pair's 20 pA a side changes side each cycle and averages out
(0.05 pA at 3 sigma), and the S/H input pair is 1u x 0.5u: its offset is sampled away in ph2, and the row
reads 0.13 pA.

Loops bench on a transient operating point
------------------------------------------
With the smaller S/H input pair the loops bench's operating point failed at slow_cold and fast_hot, and
ngspice fell back to a transient one with every OTA still off (5 nA each), then gave phase margins from
that state with no error. The deck now starts the open copies' outputs at mid-supply, the post script
scripts/operating_point_check.py fails the bench whenever ngspice falls back, and each margin is wrapped
into -180 to 180 degrees, since one start moved the LPF's unwrapped phase by a whole turn. The HPF OTA's
loaded gain, first added to this deck, made its operating point fail at 70 C, so it has its own bench,
benches/ota_hpf_gain.sp.

Fast ph1_bar edge stopped the step bench
----------------------------------------
The first inverter for C2's PMOS summing-node switch, minimum hv devices, stopped the HPF step bench at
typ in reset (0.42 ms, "Timestep too small"; hpstep, schematic). A 2 ms cut of that deck ran through with
the old NMOS switch, with the feed switch replaced by a resistor, or with the inverter drawn long-channel
like the clock generator's logic; the cell keeps the last. With it the startup bench at typ stops at
1.72 ms, also at node ph1 (CI run of commit 694384f), where it had settled in 4 cycles with the first
inverter: each change of this inverter moves the stop from one bench to another. The next entry gives the
cause.

Branch nodes on junctions alone as an OTA wakes
-----------------------------------------------
The startup stop at typ, the two hpstep mismatch samples at typ that stopped in reset (seeds 4 and 6), and
every hpstep or chain run with a longer maximum step than the bench's own stop within a few cycles of an
OTA's enable, while its bias node slews and its branches leave a collapsed state. The same wrapper around
the PSP model, reporting each device whose residual turned non-finite and the terminal voltages of every
device that saw more than 3 V, showed the first divergent Newton iterate of hpstep's seed 4 (scratch copy of
the mismatch deck at typ): the HPF OTA's sink_a and lower_p nodes at 56 V, its outputs at 7.6 V, and the LPF
OTA's sinks at 77 V, one iterate before the model returned NaN. Those nodes sit between a current source and
a cascode or swap switch, with only junction and overlap capacitance on them: when the cascode cuts off,
nothing but the off devices holds them, so one linear solve can throw them anywhere. Each OTA's tail,
folding, cascode-source and sink nodes were given a 5 fF wiring estimate, as the switched plates do. With it
the startup bench at typ settles in 4 cycles (`signoff sim` of startup at typ) and seeds 4 and 6 run
through; seeds 5 and 8 now stop instead, at 0.81 ms and 0.42 ms (`signoff sim` of hpstep at typ with 8
samples), and a 4 us, 5 us or 20 us maximum step in hpstep still stops at an OTA's wake (scratch copies at
typ). The chain with d_cosim's truncation tolerance raised back to 7 (`set xtrtol=7`) stopped at cycle 415
at typ (before the S/H OTA had its estimates) and 23.5 at slow_cold with a 1 us step, and at cycle 30, as
en_hpf rises, at typ and slow_cold with 2 us (`signoff sim` of the chain), so the chain keeps the tolerance
of 1 and the 1 us step. The extracted layout will give these nodes their real capacitance, but the fault is
the models' lack of Newton limiting: a design that keeps every node defined through the wake, or a gentler
enable, is still to be found. In the CI run of commit 6386827 the same estimates cost the noise bench's
loops deck its DC operating point at typ and 70 C (with either the HPF's or the LPF's estimates taken out it
converged, scratch copies), so they were taken out again, and the startup and mismatch stops stand as
before.

Refresh charge on the nominal node
----------------------------------
The cause of the stops in the entry above. Every OTA's switched CMFB samples its refresh plates between
vcm and the nominal diode node in ph1. While an output's common mode is still away from vcm, as in the
first cycles after a wake, each ph1 edge returns that error as charge into the nominal node: 700 fF times
the 90 mV between the HPF's output common mode and vcm is about 60 fC. On the gate load alone it lifted the
HPF OTA's nominal node by 40 mV and the LPF OTA's by 60 mV at 0.801 ms in hpstep's seed 4 at typ (scratch
copy of the mismatch deck, every OTA node written). The tail current roughly tripled, the folding nodes
fell from 1.04 V to under 0.1 V, the cascodes and swap switches cut off, and 13 us later the transient
stopped. Without the LPF, or with the chopper held in one state, the same deck ran through. Each OTA now
holds its nominal node with 2 pF of MIM capacitance to vssa (six units in a row of the HPF drawing), so
the same charge moves it under 25 mV. With it seeds 4 and 6 run through, and the startup bench settles
at every corner (`signoff sim` of hpstep at typ and fast_hot with 8 samples, and of startup, on branch
issue6-decouple). A longer maximum step still stops: hpstep with 4 us (seed 6) or 10 us (seed 4) at
0.16 ms, in the first cycle after the operating point, and the chain with d_cosim's tolerance at 7 at
3.3 us (scratch copies), so the benches keep their steps.

Loops deck's operating point with the MIM decoupling
----------------------------------------------------
With the 2 pF on each OTA's nominal node drawn as the kit's cap_cmim, the loops deck (13 OTA copies with
their CMFB closed through chokes) found no operating point at typ: gmin and source stepping and the
transient operating point all failed, with every node of the open S/H copy at NaN (`signoff sim` of loops
at typ, which also stopped the noise bench at 27 C). An ideal 2 pF, or no capacitor, converged in a copy of
the same deck. The kit's PSP models have no Newton limiting, so the first iterates decide. The deck now
sets each OTA's nominal node to 0.17 V with .nodeset, near its level at every corner, and converges at typ,
slow_cold and fast_hot, with every phase margin from 82.2 to 92.2 degrees.

Clock generator CPU time
------------------------
The clock generator with the chopper's divide-by-two takes about 1.0 CPU s a cycle alone at typ
(clockgen bench, schematic) against the plan's 0.15. A smaller divide-by-two (branch issue6-clock, commit
493bc90, 65 devices in place of 84) brought it to 0.78 / 0.91 / 0.70 at typ / slow_cold / fast_hot with
every clock row met, but not below: about 600 time points a cycle remain, 130 of them where a non-overlap
ramp sets off eight gate stages in turn. Four variants with fewer stages or weak feedback on the ramps
stopped at a ramp crossing after 20 to 47 cycles, when a 100 to 250 ns step landed on it. A stage in which
nothing has to flip within one step is still to be found; the branch is not merged.

Drawn HPF offset from unequal coupling
--------------------------------------
The first complete drawing of the HPF stage (layout/hpf.tcl) passes DRC and LVS and meets hp_corner
extracted, but its step bench reads +74.9 mV of output offset at typ without mismatch (offset_mv of
benches/hpf_drawn.sp, `signoff run signoff/hpf.toml`). With the extracted coupling capacitances left out,
capacitance to the supplies kept, it reads 0.5 mV, so the offset is charge coupled unequally onto the two
summing nodes: sum to b2 20.4 against 4.8 fF, sum to g1 13.4 against 0.5 fF, and pairs of a few fF between
the plates of C1, CG and CF and their buses. Mirroring each channel and swapping the p/n tracks on
alternate capacitor rows balanced C2's clock coupling to 0.1 fF and the summing nodes' capacitance to vssa
(537 and 493 fF, from 329 and 680), but not these.

With the 2 pF decoupling row added, the start of branch issue6-layout-balance (commit 5ef2a8a) read +73.9 /
+77.4 / -0.2 mV at typ / slow_cold / fast_hot (`signoff sim signoff/hpf.toml hpstep --corner ...`). Its
largest pairs, p side against n side: sum to b2 20.4 against 4.8 fF, sum_n to g1_p 13.4 against sum_p to
g1_n 0.5 fF, g49_p to c1_n 18.8 against g49_n to c1_p 8.5 fF, float to a2 10.0 against 18.2 fF, sum to
vssa 537 against 493 fF. The drawing is now symmetric between the sides wherever it can be:

- Each array's lower half is its upper half upside down with each unit's twin, across a middle row of
  dummies, and the lower rows are wired upside down with each track's twin (CIN/CF/C2 13 x 23 units with
  the ring, CG/C1 9 x 19). Every capacitor of more than one unit keeps its centroid on the centre.
- The buses, the fans below the arrays and the spines beside the rows run in twin pairs between vssa
  shields; twins' buses, fans and spines span the same length, and the single nets' spines lie next to
  the rows. The shields of each channel, and its single nets' tracks, span all its tracks, and twins'
  tracks span the same stretch.
- The right-hand switch of each mirrored pair is drawn flipped, a switch between twins (Sc2ar, Sc1r, Sg1r,
  Sg49r, Sg49f) has its gate contact in the middle, and devices stand 6 um apart.

With the arrays mirrored, the buses, fans and spines in shielded pairs and the channel shields spanning
their tracks, every pair onto the summing nodes, the floating plates, C1 and CG was within 1 fF or 5%, yet
typ still read +34.6 mV. Averaging each extracted capacitance with its mirror image in scratch copies of
the bench deck showed why: with all of them averaged it read -0.1 mV, with the clocks' alone -7.0 mV,
with those to the supplies alone 40.7 mV. The HPF keeps a charge error of each cycle and leaks only 4e-4
of it a cycle, so by estimate 0.1 fF more of a clock on one side (0.12 fC a cycle against 17 pF of CF)
gives some 17 mV at the output, and the switches' gate contacts, 0.45 um from their drains and 2.1 um
from the next switch, left differences of up to 0.65 fF (ph1 to g1_p 0.78 fF, to g1_n 0.13 fF). After
the last step the pairs of ph1, ph2, ph1e, ph2e and ph1_bar onto the HPF's nets differ by at most 0.04 fF
(ph2 to g49_p 0.65 fF, to g49_n 0.61 fF), and `signoff run signoff/hpf.toml` reads -3.6 / -3.5 / -1.0 mV at
typ / slow_cold / fast_hot, hp_corner 0.1640 / 0.1590 / 0.1737 Hz, with DRC and LVS clean. The block grew
from 977 x 404 to 1091 x 419 um.

What remains is the chopper's clocks: under the swap of p with n and chop with chop_bar their pairs onto
the OTA's inner nodes still differ by up to 0.2 fF (chop_bar to upper_n 0.46 fF, chop to upper_p 0.23 fF),
and averaging them in a scratch copy moved typ from -3.6 to -0.8 mV.


HPF OTA's input capacitance lost in AC without plate estimates
--------------------------------------------------------------

With the HPF's wire estimates taken out of both its cells, the noise bench read the HPF OTA's input
capacitance at typ and 27 C as 3.6e-7 fF (85.3 fF at 70 C), and the chopper's kT/C term fell to
0.003 uVrms. The operating point was sound (gates, outputs and nominal at their levels); in the AC
solution the gate node followed the input with no current. A 5 fF capacitor on one refresh plate alone
brought back 44.3 fF, and the estimates as before 49.3 fF.

Cause: the refresh plates float in the held clock state of an AC analysis, tied to the rest only by MIM
capacitance, and without any capacitance of their own to ground the AC matrix solves badly.

Fix: `cells/ota_hpf.spice` keeps its 5 fF estimates for the OTA-alone benches (loops, hpfgain, noise),
and LVS compares a copy without them (`build/lvs/ota_hpf.spice`). `cells/hpf.spice` has lost its
estimates, since every front-end bench now runs the extracted HPF with its real wiring.

HPF offset spread on the drawn HPF
----------------------------------
With the front end on the extracted HPF, hpf_offset reads 21.18 mV at 3 sigma of 8 samples at fast_hot
against 20 (offsets -8.3 to +10.8 mV) and -20.65 mV at typ (CI run of commit 18689b6). The schematic HPF
read 9.44 mV at fast_hot (signoff sim of hpstep on commit 5ef2a8a). The sample without mismatch reads
-0.35 mV at fast_hot, so the drawn side difference is not the cause: the spread under mismatch grew.
With the S/H in front of CIN in place of the ideal feed and its 0.6u x 0.5u switch, the same row reads
-13.43 mV at typ and 10.46 mV at fast_hot (runs/hpstep_sh.txt), so it is met. The feed switch's channel
charge under threshold mismatch grows with the square root of its gate area, which fits the change, but
the terms were not separated device by device.

Planted C2 fault lost its LVS match
-----------------------------------
Once the front end took the extracted HPF, the planted fault that wires C2 to its own side's output in
cells/hpf.spice no longer gave a figure: signoff refused the extraction as not of the patched schematic
(CI run of commit 18689b6). Fix: the patch makes the same slip in layout/hpf.tcl, and the fault rebuilds
the extraction, so LVS matches and hp_corner judges the slip.


High-pass corner raised by the S/H's settling into CIN
------------------------------------------------------
With the S/H in front of the extracted HPF, the step bench read fc 0.1892 Hz at fast_hot against 0.18285
(0.1759 at typ, 0.1701 at slow_cold; runs/hpstep_sh.txt). The HPF step bench had fed CIN from an ideal
source through one switch and read 0.1758 Hz there, so it did not show the fault.

Cause: the S/H's OTA, at 43 nA of tail current, drives CIN (17.5 pF) with a closed-loop output resistance
of about 2 MOhm. The HPF kicks CIN at every ph1 edge, and the two loops together settle with a time
constant of about 60 us at fast_hot, so the HPF's summing node is still 74 uV off at the end of ph1,
against 24 uV with the ideal feed (30-cycle scratch copies of the step bench at fast_hot, extracted HPF). That error is released in ph2, where C2 samples the output, and the
output in ph2 rose from 0.0206 to 0.0214 of the ph1 output. The S/H's 0.6u x 0.5u output switch added
a smaller part: the channel charge that it leaves on CIN (about 330 ppm of the signal at fast_hot).

Fix: the S/H's OTA runs at twice its currents (85 nA tail, 48 nA folding sources, 5 nA sinks) and its
output switch is an lv NMOS of 0.15u x 0.3u, like the HPF's output switches. The ph2 ratio falls to
0.0208 and fc reads 0.1786 Hz at fast_hot (runs/hpstep_sh.txt). The S/H's OTA now draws 100.8 nA at typ
(sh_idd_na of the loops bench), and the chain's supply current at typ reads 349.2 nA against 303.0 before
(CI runs of commits fecde80 and 18689b6).

Attempts, each a 30-cycle scratch run at fast_hot that reads the ph2 ratio (0.0206 is the ideal feed's):
the smaller switch alone, 0.0212; the OTA's sinks raised to 5, 10 and 20 nA with the tail kept, 0.0214
(the step slews faster, the settling does not); 1.5 times the OTA's currents, 0.0211, with the switch
0.0209; twice, 0.0209, with the switch 0.0208. Three times stopped with "Timestep too small" at 1.6 ms.

Step bench stopped at the OTAs' wake under mismatch
---------------------------------------------------
With the S/H's OTA at its new currents, mismatch sample 1 of the step bench at typ stopped with "Timestep
too small" at 0.23 ms, in the first ph2; the other seven ran. The deck has no operating point, since each
OTA's common-mode control node floats at DC, so ngspice starts it from a transient operating point with vcm
at 0.16 V and every OTA output far from its level. The first ph2 edge shares the S/H's refresh charge onto
outputs 0.25 V from vcm, the S/H's folding nodes empty, and their recovery stops the run. Run to 0.3 ms
in a copy, the stop went away with the LPF removed, with the old OTA currents or with the old output
switch, so no one block causes it. Fix: the bench enables the bias at once and the OTAs in cycle 1, after
vcm has risen, as the sequencer wakes them, so each OTA starts from its parked state.


The startup bench at the crossing corner ff_slow_passives had stopped at 2.200 ms since commit 3630e50.
With the present S/H it runs and reads 4 cycles (make crossings on commit c875907, runs/crossings.md), so
its pending row is gone. Nothing was aimed at that stop, and the S/H's change may only have moved it.
