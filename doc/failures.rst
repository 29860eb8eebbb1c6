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
switch overlapped them at every ph1 edge). The chain bench still stopped within two cycles of wake, at a clock edge. There the bias and the clocks
run while the OTAs are still off, and the switched capacitors pumped floating plates up to 1.4 V to 1.5 V
(S/H hold nodes, HPF C2 plates), past the supply, so the switch junctions conducted forward. A disabled OTA
now parks its outputs at vcm with an lv PMOS, which keeps the network at mid-supply, and the top cell
carries 20 fF wire loads on clk, iref and every control line. Where a run still stops, the bench runner
retries it with a smaller maximum time step and says so in its log.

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
180 uVrms was flicker noise of the HPF OTA. The OTA's low-frequency input noise enters where C2 returns to
the summing node, exactly as its offset does, and the loop gives it the gain CG/C1 = 50 below the corner.
This is open: it needs a larger or PMOS input pair, or an arrangement that samples the OTA's offset and
flicker noise on C2 as well.

HPF corner high at fast_hot
---------------------------
The step bench (CI run of commit 8bd24b8, schematic) gives fc = 0.190 Hz at fast_hot against the 0.183 Hz limit (0.166 Hz at typ, 0.163 Hz at
slow_cold). With the HPF OTA replaced by an ideal one of the same gm the corner is still 0.183 Hz, and it
follows the ff transistor corner (0.178 Hz at ff and 27 C, 0.167 Hz at tt and 70 C), not the temperature
or the MIM corner. So the excess comes from the switch network at ff, and is not yet found. This is open.

HPF settling margin
-------------------
At 0.7 times the nominal bias the corner at typ moves from 0.166 Hz to 0.182 Hz (+9.3%), against the plan's
2% (runs/hpstep_bias70.txt). The corner is still set partly by incomplete settling in each phase. This is
open: the HPF OTA needs more gm for its load.

Chain bench stops during start-up
---------------------------------
After the fixes above the HPF step bench runs through at every corner, but the chain bench still stops
with "Timestep too small" within about 75 cycles of wake (11 ms to 30 ms into the run, depending on the
maximum step), in every attempt at typ. Under a debugger the kit's PSP models, loaded as OSDI, return NaN
after a Newton step overshoots by volts on a high-impedance node: the models have no voltage limiting,
and ngspice retries from the bad iterate, so no smaller step recovers. In the clock generator this was
cured by making every device hv and giving every internal logic node 10 fF; the OTAs and stage cells
still have such nodes during their start-up. This is open, so the whole-circuit rows are not measured.
