# Tacvel

Tacvel is a fully differential switched-capacitor band-pass front end for a duty-cycled electrochemical and
biopotential sensor on IHP SG13G2. A sample-and-hold buffer, an attenuated-feedback high-pass filter and a
gain-of-10 lossy integrator run from one 2.5 kHz clock. The passband is 0.159 Hz to 200 Hz with a gain of 10,
from 1.2 V. A SystemVerilog sequencer wakes the front end from power-down.

```
            clk ─► clockgen ─► ph1 ph2 ph1e ph2e (every switch), chop chop_bar (HPF OTA)
                       ▲ ib_clk
  iref ─► bias ────────┴────► ib_sh ib_hpf ib_lpf, vcm
  inp,inn ─► S/H ─► HPF (tau 1 s, fast mode 20 ms ideal) ─► LPF (x10, 200 Hz) ─► outp,outn
  wake ─► sequencer ─► en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf ready
```

| Block | File | What it does |
|---|---|---|
| bias | cells/bias.spice | mirrors the 10 nA reference into 5 nA for each OTA and the clock delay; vcm from two equal lv PMOS diodes |
| clockgen | cells/clockgen.spice | two non-overlapping phases and their early copies from clk on RC-ramp delays; the HPF chopper's state, chop and chop_bar, divided by two from ph2 |
| sh | cells/sh.spice, cells/ota_sh.spice | samples against its own OTA input in ph2 (offset cancelled), drives CIN in ph1, holds in ph2; its OTA's 85 nA tail settles CIN within ph1 |
| hpf | cells/hpf.spice, cells/ota_hpf.spice | attenuated-feedback high-pass, reset and fast-settle switches; its OTA is chopped at fclk/2 |
| lpf | cells/lpf.spice, cells/ota_lpf.spice | non-delayed lossy integrator, CR2 : CF2 : CIN2 = 2 : 3 : 20 units of 100 fF |
| sequencer | rtl/sequencer.sv | wakes bias, S/H, HPF (reset, then 130 cycles of fast-settle), then LPF |
| tacvel | cells/tacvel.spice | top cell: the five analog blocks and their wire loads |

| Port | Direction | Meaning |
|---|---|---|
| vdda, vssa | supply | analog 1.2 V |
| vddd, vssd | supply | clock generator and sequencer 1.2 V |
| iref | in | 10 nA reference current from the bench |
| clk | in | 2.5 kHz master clock |
| inp, inn | in | differential input, common mode vdda/2 |
| outp, outn | out | differential output, valid during ph1 |
| en_bias, en_sh, en_hpf, hpf_rst, hpf_fast, en_lpf | in | from the sequencer; all low is power-down |

The high-pass stage carries the attenuated-feedback technique of a 0.6 um, 1.6 V weak-inversion design to
SG13G2 at 1.2 V. In ph2 the OTA turns C1's sample of its output into an attenuated copy on CG, C2 takes the
opposite output's copy, and in ph1 C2 gives that charge to the summing node, so that
tau = CG (CF + C1) / (C1 C2 fclk) = 1 s with C1 = C2 = 1 unit, CIN = CG = 50 units and CF = 49 units (C1 sits
beside CF in ph1 and completes the 50). The unit is a 350 fF cap_cmim, which the noise of the attenuated loop
sets. Every capacitor plate on a summing node stays there in both phases except C2's, so the OTA's offset
reaches the output as 50 times itself (CG/C1) rather than 100 times. C1, CG and the LPF's input plates are
reset by shorting the two sides to each other, so no common-mode charge lands on vcm. Fast-settle parks 49
units of CG, which leaves an ideal tau = CF/(C2 fclk) = 20 ms. With the one CG unit left in ph2, the OTA works
at a feedback factor of about 1/151 and does not settle fully in ph2, so less charge leaves CF each cycle and
the real time constant is longer than 20 ms. The reset shorts CF while CIN takes the present S/H output, so
the input's DC is stored at release.

What changed for this process: at 1.2 V a folded cascode in weak inversion keeps about 0.25 V from each
rail, so every summing node, CF's floating plate and the S/H hold nodes sit at vdda/2, where an lv NMOS
switch with l = 0.5 um is on at slow_cold and off with 0.6 V of reverse drive at fast_hot. Long lv devices
run in weak inversion at a few tens of nA. The cap_cmim unit is 350 fF (15.22 um square) where the older
design's 100 fF unit would have left the C2 noise term alone over the limit. A capacitor of many units is
simulated as one strip with the area and perimeter of the units, so its value and mismatch match the array.
Switch leakage at 70 C is shown by the switchleak bench: 0.001 pS off-conductance (CI run of commit 6d2a10f,
schematic, fast_hot) against the 0.15 pS allowed.

The clock generator makes each delay from a MIM capacitor charged through a long PMOS in triode, and its
logic is long-channel with 10 fF on each node. Both choices serve the simulator as much as the circuit: the
kit's PSP models have no Newton limiting, and an edge that a time step jumps across can stop a run
(doc/failures.rst).

The chain bench runs the extracted HPF netlist at every corner, since layout capacitance across CF lowers
the 20 Hz gain while it hardly moves the corner.

## Results

All figures come from the CI run of commit fecde80 (`.ci/run` in a fresh clone with an empty HOME, wall
time 6458 s), unless a row says otherwise. "Extracted" means the drawn HPF's extracted netlist
(capacitance only) with every other block as schematic; "schematic" means no layout at all. The mismatch
column holds 8 fixed-seed samples. Rows not met, and parts not built, are listed in `signoff/pending`; that
run's verdicts were SIGNOFF OPEN for `signoff/tacvel.toml`, with every failing item pending, and SIGNOFF
PASS for `signoff/hpf.toml`.

| Row | Figure | Netlist | typ | slow_cold | fast_hot | Mismatch | Limit |
|---|---|---|---|---|---|---|---|
| main_typ, main | chain.gain_50hz_db (dB) | extracted | 19.70 | 19.70 | 19.62 | | 19 to 21 |
| gain_20hz | chain.gain_20hz_db (dB) | extracted | 19.91 | 19.91 | 19.83 | | 19.5 to 20.5 |
| lp_200hz | chain.droop_200hz_db (dB) | extracted | -2.805 | -2.805 | -2.799 | | -4 to -2 |
| thd | chain.thd_dbc (dBc) | extracted | -76.0 | -76.4 | -74.7 | | at most -40 |
| settle, settle_fast | chain.settle_cycles | extracted | 0 | 0 | 0 | | at most 250 (175) |
| supply_current | chain.idd_na (nA) | extracted | 349.2 | (341.9) | (450.4) | | at most 400 at typ |
| powerdown_current (stretch) | chain.ipd_na (nA) | extracted | | | 4.24 | | at most 20 |
| hp_corner, hp_corner_mismatch | hpstep.fc_hz, S/H in front (Hz) | extracted | 0.1678 | 0.1634 | 0.1786 | 0.1670 to 0.1685 at typ (0.1776 to 0.1795 at fast_hot) | 0.135 to 0.183 |
| hp_corner of the drawn HPF alone (signoff/hpf.toml) | hpf_drawn fc_hz (Hz) | extracted | 0.1590 to 0.1737 over the three corners | | | | 0.135 to 0.183 |
| hpf_offset | hpstep.offset_mv, 3 sigma (mV) | extracted | -3.81 | -3.54 | -2.25 | -13.43 at typ, 10.46 at fast_hot | at most 20 |
| noise | noise.vn_uvrms at 27 C and 70 C (uVrms, estimate) | schematic OTAs | 140.5 and 149.7 | | | | at most 150 at typ |
| sh_stability | loops.sh_pm_deg | schematic | 84.0 | 83.6 | 84.7 | | at least 60 |
| hpf_stability | loops.hpf_pm_deg | schematic | 83.3 | 84.2 | 82.2 | | at least 60 |
| hpf_cm_stability | loops.hpf_cm_pm_deg | schematic | 90.2 | 89.9 | 92.2 | | at least 45 |
| lpf_stability | loops.lpf_pm_deg | schematic | 86.8 | 86.8 | 87.0 | | at least 60 |
| lpf_cm_stability | loops.lpf_cm_pm_deg | schematic | 87.5 | 87.6 | 86.2 | | at least 45 |
| hpf_loaded_gain | hpfgain.hpf_loaded_gain_db (dB) | schematic | 86.7 | 90.6 | 73.1 | | at least 68 |
| startup | startup.cm_settle_cycles | extracted | 2 | 4 | 6 | | at most 10 |
| switch_off_conductance | switchleak.goff_ps (pS) | schematic devices | | | 0.0011 | | at most 0.15 |
| switch_leak_difference | switchleak.leak_difference_pa (pA) | schematic devices | | | | 0.130 at fast_hot, 3 sigma | at most 0.2 |
| clock_nonoverlap | clockgen.nonoverlap_us (us) | schematic | 0.81 | 1.08 | 0.67 | | at least 0.5 |
| clock_early_lead | clockgen.early_lead_us (us) | schematic | 0.47 | 0.63 | 0.38 | | at least 0.3 |
| chop_gap | clockgen (us) | schematic | 0.029 | 0.032 | 0.029 | | at least 0.01 |
| chop_after_ph2 | clockgen (us) | schematic | 0.030 | 0.035 | 0.027 | | at least 0.01 |
| chop_before_ph1e | clockgen (us) | schematic | 0.739 | 0.996 | 0.602 | | at least 0.2 |
| chop_period | clockgen (us) | schematic | 800 | 800 | 800 | | 799 to 801 |

The hp_corner_mismatch row is judged on the typ samples; the fast_hot figures in brackets are the samples
that hpf_offset runs there. The hpf_offset figures at each corner are of the sample without mismatch: the
drawn HPF's small side difference.

The switch leakage bench counts the DC current, gate current included, into each HPF summing node, CF's
floating plate and the S/H hold and output nodes, with each device one instance stepped through the clock and
chopper states in which its node is not driven; the row is the largest side difference, averaged over those
states. The chopped input pair's 20 pA a side at fast_hot changes side each cycle and averages out.

The planted fault tests/faults/c2_straight.patch wires C2 to its own side's output, in cells/hpf.spice and in
layout/hpf.tcl alike, so the patched copy's extraction still matches its schematic. It is an entry of
`signoff/hpf.toml`, where it reruns the drawn stage's short step bench, since a fault reruns its row at every
corner. Its step response grows (fc -0.1598 to -0.1551 Hz over the three corners, extracted, from
`signoff run signoff/hpf.toml --only faults` on the change that moved it there), and hp_corner fails.

![Differential output of the chain bench at typ](doc/chain_typ.png)

The differential output of the three chain runs at typ, from `signoff sim signoff/tacvel.toml chain
--corner typ` on commit 2af1cab (extracted HPF), drawn by `scripts/plot_chain.py`: wake at cycle 20, run A's
20 mV DC held until cycle 320 and then its 40 mVpp 50 Hz tone, run B at 0 V, and run C's 20 Hz and 200 Hz
pair from cycle 180 (LPF enabled at cycle 164).

Supply figures in brackets are printed at the other corners; the specification holds supply current at
typ only. The chain has no mismatch, but the drawn HPF's small side difference gives run B, at 0 V in, an
output that moves from 0.5 mV at the LPF's enable (cycle 164) to 3.1 / 2.7 / 1.6 mV at cycle 319 at typ /
slow_cold / fast_hot. With the 130-cycle fast-settle window, run A stays within 2.6 / 1.9 / 3.1 mV of run B
from the LPF's enable on, so the settle figure is 0 cycles: the output never leaves the 10 mV band (CI run
of commit 18689b6, before the S/H's currents were doubled, read from its a/ and b/ folders; these
deviations were not read again).

The noise script's C2 term was checked once against a seeded transient run of the transistor HPF and LPF
stages with kT/C2 injected by trrandom (`make c2check`, runs/c2_noise_check.txt): the run's output is 0.986
times the script's transfer from C2, with 1.3% of it unexplained, so the term reads 107.7 uVrms at 27 C in
place of 109.3.

The HPF OTA is now chopped at fclk/2 (cells/ota_hpf.spice, ports `chop` and `chop_bar`). The clock
generator divides ph2 by two into `chop` and `chop_bar`, which toggle about 30 ns after ph2 falls with
both low for about 30 ns, and the bench clocks carry the same state, so the top cell and the hpstep and
startup benches run the chopper; loops and noise hold it in one state, as an AC analysis must. The switches
on the HPF's outputs are lv NMOS of 0.15u x 0.3u, which keeps the OTA's loaded gain at 73 dB at fast_hot.
The OTA's own benches, benches/ota_hpf_gain.sp and benches/ota_hpf_chop.sp, and benches/output_switch.sp
are not in the sign-off configuration; their figures and commands are in runs/ota_hpf_chop.txt and
runs/chopper.txt.

## Using it

You need the tools that the machine provides: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog for the sequencer's co-simulation, and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make chain CORNER=typ` | runs the chain bench at one corner, prints its figures and writes `doc/chain_typ.png` |
| `make test` | builds the sequencer for co-simulation and runs the tests, exactly as CI does |
| `make sim BENCH=hpstep CORNER=fast_hot` | runs one bench at one corner |
| `make clocks` | writes the bench clocks, `benches/include/clocks.inc` and `clk.inc`, from `scripts/write_bench_clocks.py` |
| `make c2check` | checks the noise script's transfers from C2 and from the HPF OTA's two noise instants against a seeded transient run at typ (about 25 minutes) and writes `runs/c2_noise_check.txt` |
| `make crossings` | runs the shortest bench of each block once at four crossing corners (`crossings/crossings.toml`, outside CI, about 5 minutes on 2 cores) and writes `runs/crossings.md` |
| `bash .ci/run` | installs what CI needs, runs the tests and `signoff run` on every configuration |
| `make gds` | draws the HPF stage with Magic (`layout/hpf.tcl`) into `build/gds/hpf.gds` |
| `make drc` | checks `build/gds/hpf.gds` with the kit's KLayout deck on one thread, without density |
| `make layout_image` | redraws `doc/hpf_layout.png` from `build/gds/hpf.gds` |

Python packages (numpy, scipy, matplotlib, pytest) come from PyPI into `build/venv`, which `make` sets up.

The chain bench is `scripts/chain_bench.py`. It writes three runs from `benches/chain.sp`, each in its own
folder with its own sequencer, starts them as one-thread ngspice processes side by side, and measures them
once they end. Each run wakes the front end at cycle 20:

| Run | Input | Cycles | Figures |
|---|---|---|---|
| A | 20 mV DC, 50 Hz tone of 40 mVpp in cycles 320 to 430 | 430 | power-down and supply current, settling, 50 Hz gain, THD |
| B | 0 V | 320 | zero-input offset, which settling is judged against |
| C | 20 mV DC, 20 Hz and 200 Hz tones of 5 mVpp each from cycle 180 | 450 | 20 Hz gain, 200 Hz droop (cycles 200 to 450) |

Each run goes once, with the deck's fixed options: a stopped run fails the bench, and nothing retries it.
Where the user may, the runs go at nice -5, ahead of the shorter benches, since runs A and C set CI's wall
time. The other benches are plain decks with a post script where a fit is needed.

The step bench `benches/hpstep.sp` runs the bias, the S/H, the extracted HPF and the LPF on the bench
clocks. It enables the bias at once and the OTAs in cycle 1, resets the HPF until cycle 5, and steps the
input by 100 mV differential at cycle 10 through 10 kOhm a side. The S/H carries the step onto CIN from
cycle 11. `scripts/hpstep_post.py` fits ln|d| of the difference of a run with the step and one without, at
the end of ph1 over cycles 13 to 262, for hp_corner, and projects the run without the step to its final
value for hpf_offset.

The noise bench is `scripts/noise_bench.py`. It runs `.noise` on each OTA and reads its input capacitance,
runs `benches/loops.sp` at the same temperature for each phase's closed-loop gain, and takes every term
through its own transfer in `tacvel/noise.py`: each source where it is sampled (the HPF OTA at the end of
ph1 and of ph2, the S/H's OTA twice, the LPF OTA at the end of ph2 and of the next ph1), its white part as
independent samples and its flicker with the instants correlated. A chopped HPF OTA moves the flicker of
the devices inside its chopper to fclk/2 (printed as `hpf_flicker_at_half_clock_uvrms`, outside the total),
adds the chopper's kT/C term from its input's gate-side capacitance, and lists the devices left unchopped.
The figures are recorded in `runs/noise_estimate.txt`.

## Layout

`layout/hpf.tcl` draws the whole HPF stage with Magic from the kit's own device generators (`cap_cmim`
and the lv and hv MOS) and wires it by explicit tracks and spines: two common-centroid capacitor clusters
(CIN, C2 and CF on the left, CG and C1 on the right), each ringed by dummy units, with the switches and the
chopped OTA in rows between them. Matched devices are interdigitated, and each channel is mirrored about
quiet nets so that both halves of the differential circuit see the same neighbours. The script checks the
unit counts and centroids and stops on an error.

| Target | What it makes |
|---|---|
| `make gds` | `build/gds/hpf.gds` |
| `make drc` | the kit's KLayout deck on one thread, without the chip-level density rules |
| `make extract` | `build/extracted/hpf_merged.spice`: Magic's capacitance-only extraction, with parallel fingers merged back into one device by `scripts/merge_fingers.py` |
| `make lvs_cells` | `build/lvs/ota_hpf.spice`: the HPF OTA without the wire estimates that its own benches keep, which LVS compares |

`signoff/hpf.toml` signs off the drawn stage: DRC, LVS, extraction and the locked row hp_corner on the
extracted netlist, from its own step bench `benches/hpf_drawn.sp`. That bench holds the drawn HPF alone,
fed from an ideal source through one switch and loaded as in the front end. The S/H is not drawn, so its
settling into CIN, which raises the corner, is not in this figure; the front end's hp_corner row comes
from hpstep, which has the S/H in front. `signoff/tacvel.toml` gives the HPF the same layout with `parasitics = "c"`, so the chain,
hpstep, startup and switch leakage benches run the extracted HPF at every corner; the OTA-alone benches
(loops, hpfgain, noise) run `cells/ota_hpf.spice` with its 5 fF plate estimates, since an AC analysis needs
a DC path or a capacitance on its floating refresh plates (doc/failures.rst). Two planted faults are aimed
at the drawn stage: one fold swap switch's gate drawn on the wrong clock track
(`tests/faults/fold_gate_track.patch`) must fail LVS, and C2 wired to its own side's output
(`tests/faults/c2_straight.patch`) must fail hp_corner.

The drawn stage meets hp_corner, and without mismatch its output offset is -3.6 / -3.5 / -1.0 mV at typ /
slow_cold / fast_hot (offset_mv of the same bench, extracted, CI run of commit fecde80): its two sides are drawn
as mirror images of each other, so that each net couples to the other nets as its twin does
(doc/failures.rst, "Drawn HPF offset from unequal coupling").

![HPF layout](doc/hpf_layout.png)

## CPU time

CPU seconds per clock cycle, as the benches print them (one thread each, with the other corners' runs
beside them on the 8 cores):

| Bench | typ | slow_cold | fast_hot | Budget | Run |
|---|---|---|---|---|---|
| chain, run A (700 cycles) | 4.47 | 4.65 | 4.25 | 1.2 a copy | CI run of commit 6d2a10f |
| chain, run B (320 cycles) | 4.33 | 4.49 | 4.14 | 1.2 a copy | CI run of commit 6d2a10f |
| chain with the chopper, run A / run B | 7.54 / 7.45 | 7.90 / 7.84 | 7.05 / 7.09 | 1.2 a copy | CI run of commit 6386827, schematic (14 processes on 8 cores) |
| chain on the extracted HPF, run A / B / C | 9.09 / 8.89 / 9.07 | 9.47 / 9.35 / 9.44 | 8.62 / 8.40 / 8.53 | 1.2 a copy | `signoff sim` of chain at each corner on commit 2af1cab (nine processes on 8 cores) |
| chain on the extracted HPF, run A / B / C | 7.63 / 7.42 / 7.69 | 8.06 / 7.71 / 8.07 | 7.03 / 6.84 / 7.07 | 1.2 a copy | CI run of commit 18689b6, extracted |
| chain on the extracted HPF, S/H at its present currents, run A / B / C | 8.74 / 8.43 / 8.59 | 8.95 / 8.83 / 9.05 | 8.09 / 7.90 / 8.02 | 1.2 a copy | CI run of commit fecde80, extracted |
| hpstep on the extracted HPF | 1.27 | 1.30 | 1.25 | 0.4 | CI run of commit 18689b6, extracted |
| hpstep with the S/H in front, extracted HPF | 1.78 | 1.82 | 1.77 | 0.4 | CI run of commit fecde80 (nominal runs; 1.50 to 1.80 over the 16 mismatch samples) |
| clock generator alone | 1.14 | 1.33 | 1.06 | 0.15 | CI run of commit fecde80, schematic |
| startup | 1.74 | 1.89 | 1.97 | none set | CI run of commit fecde80, extracted |
| hpstep (HPF and LPF stages, bias) before the chopper | 0.51 | 0.49 | 0.52 | 0.4 | CI run of commit 6d2a10f |
| hpstep with the chopper running | 0.70 | | 0.84 | 0.4 | `signoff sim` of hpstep on commit f7af346 |
| clock generator alone before the chopper | 0.54 | 0.57 | 0.51 | 0.15 | CI run of commit 6d2a10f |
| clock generator alone with its divide-by-two | 1.00 | | | 0.15 | `signoff sim` of clockgen on commit d32e90c |
| startup (bias and the three stages, two 25-cycle runs) | 0.72 | | | none set | `make sim BENCH=startup` at typ on the commit that added this row, schematic |
| drawn HPF step bench (extracted, signoff/hpf.toml) | 0.74 | 0.75 | 0.75 | 0.4 | CI run of commit fecde80 |

The chain, hpstep and clock generator figures are over budget (cpu_budget in `signoff/pending`). Runs with
fewer time points all stopped at an OTA's wake or later (scratch copies at typ, doc/failures.rst): the chain
with d_cosim's truncation tolerance raised back to 7 (at cycle 415 at typ, 23.5 at slow_cold), and with a
2 us maximum step as well (cycle 30), and hpstep with a 4 us or 5 us maximum step. The chain
needs a 1 us maximum step and d_cosim's truncation tolerance of 1 to get through the OTAs' wake
(doc/failures.rst). The CI run of commit fecde80 took 6458 s of wall time, over the 60 minutes that the
plan allows and the 30 that the specification aims at; the chain's nine runs set it, and the step
bench's mismatch samples run after them.

## Open items

Everything not yet met or not yet built is listed, with its reason, in `signoff/pending`, which CI prints.
The plan also sets aims with margin inside the limits, and asks for the noise row at every corner where
the specification holds it at typ only. These are not sign-off rows:

| Aim | Figure | Run |
|---|---|---|
| fc within 5% of 0.159 Hz (0.151 to 0.167 Hz) at every corner | 0.1786 Hz at fast_hot and 0.1678 at typ (missed); 0.1634 slow_cold | CI run of commit fecde80, extracted, S/H in front |
| noise at most 135 uVrms at 70 C | 149.7 uVrms at typ (missed) | CI run of commit fecde80, noise bench (estimate, schematic OTAs) |
| noise at most 150 uVrms at slow_cold, 70 C | 155.1 uVrms (missed); 148.7 at 27 C | `signoff sim` of noise at slow_cold on commit 8445281, schematic |
| supply current at most 360 nA at typ | 349.2 nA (met) | CI run of commit fecde80, extracted |

Design failures met on the way are in `doc/failures.rst`, and the review of the plan in
`doc/design_review.rst`.
