# Tacvel

Tacvel is a fully differential switched-capacitor band-pass front end for a duty-cycled electrochemical and
biopotential sensor on IHP SG13G2. A sample-and-hold buffer, an attenuated-feedback high-pass filter and a
gain-of-10 lossy integrator run from one 2.5 kHz clock. The passband is 0.159 Hz to 200 Hz with a gain of 10,
from 1.2 V. A SystemVerilog sequencer wakes the front end from power-down.

```
            clk ─► clockgen ─► ph1 ph2 ph1e ph2e (every switch)
                       ▲ ib_clk
  iref ─► bias ────────┴────► ib_sh ib_hpf ib_lpf, vcm
  inp,inn ─► S/H ─► HPF (tau 1 s, fast mode 20 ms) ─► LPF (x10, 200 Hz) ─► outp,outn
  wake ─► sequencer ─► en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf ready
```

| Block | File | What it does |
|---|---|---|
| bias | cells/bias.spice | mirrors the 10 nA reference into 5 nA for each OTA and the clock delay; vcm from two equal lv PMOS diodes |
| clockgen | cells/clockgen.spice | two non-overlapping phases and their early copies from clk, current-starved delay |
| sh | cells/sh.spice, cells/ota_sh.spice | samples against its own OTA input in ph2 (offset cancelled), drives CIN in ph1, holds in ph2 |
| hpf | cells/hpf.spice, cells/ota_hpf.spice | attenuated-feedback high-pass, reset and fast-settle switches |
| lpf | cells/lpf.spice, cells/ota_lpf.spice | non-delayed lossy integrator, CR2 : CF2 : CIN2 = 2 : 3 : 20 units of 100 fF |
| sequencer | rtl/sequencer.sv | wakes bias, S/H, HPF (reset with fast-settle), then LPF |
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
tau = CG (CF + C1) / (C1 C2 fclk) = 1 s with C1 = C2 = 1 unit, CIN = CG = 50 units and CF = 49 units
(C1 sits beside CF in ph1 and completes the 50). The unit is a 350 fF cap_cmim, which the noise of
the attenuated loop sets. Every capacitor plate on a summing node stays there in both phases except C2's,
so the OTA's offset reaches the output as 50 times itself (CG/C1) rather than 100 times. C1, CG and the
LPF's input plates are reset by shorting the two sides to each other, so no common-mode charge lands on
vcm. Fast-settle parks 49 units of CG, which leaves tau = CF/(C2 fclk) = 20 ms. The reset shorts CF while CIN
takes the present S/H output, so the input's DC is stored at release.

What changed for this process: at 1.2 V a folded cascode in weak inversion keeps about 0.25 V from each
rail, so every summing node, CF's floating plate and the S/H hold nodes sit at vdda/2, where an lv NMOS
switch with l = 0.5 um is on at slow_cold and off with 0.6 V of reverse drive at fast_hot. Long lv devices
run in weak inversion at a few tens of nA. The cap_cmim unit is 350 fF (15.22 um square) where the older
design's 100 fF unit would have left the C2 noise term alone over the limit. A capacitor of many units is
simulated as one strip with the area and perimeter of the units, so its value and mismatch match the array.
Switch leakage at 70 C is shown by the switchleak bench: 0.001 pS off-conductance (CI run of commit 8bd24b8,
schematic, fast_hot) against the 0.15 pS
allowed.

The HPF reset rule for layout: the chain bench must run on the extracted HPF netlist at every corner once
the HPF is drawn, since layout capacitance across CF lowers the 20 Hz gain while it hardly moves the corner.

## Results

Figures from the CI run of commit 8bd24b8 (`signoff run signoff/tacvel.toml`), all on the schematic.
Rows not met, and parts not built, are listed in `signoff/pending`.

| Row | Figure | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| hp_corner | hpstep.fc_hz (Hz) | 0.1663 | 0.1631 | 0.1902 (missed) | 0.135 to 0.183 |
| hp_corner_mismatch | hpstep.fc_hz, 8 seeds at typ (Hz) | 0.1648 to 0.1692 | | | 0.135 to 0.183 |
| noise | noise.vn_uvrms at 27 C and 70 C (uVrms, estimate) | 204 and 221 (missed) | | | at most 150 |
| sh_stability | loops.sh_pm_deg | 85.1 | 85.0 | 85.4 | at least 60 |
| hpf_stability | loops.hpf_pm_deg | 89.5 | 89.5 | 89.5 | at least 60 |
| hpf_cm_stability | loops.hpf_cm_pm_deg | 89.0 | 88.7 | 89.8 | at least 45 |
| lpf_stability | loops.lpf_pm_deg | 86.8 | 86.8 | 87.0 | at least 60 |
| lpf_cm_stability | loops.lpf_cm_pm_deg | 86.2 | 86.1 | 84.9 | at least 45 |
| startup | startup.cm_settle_cycles | 5 | 4 | 5 | at most 10 |
| switch_off_conductance | switchleak.goff_ps (pS) | | | 0.0011 | at most 0.15 |
| switch_leak_difference | switchleak.leak_difference_pa (pA) | | | 0.00012 | at most 0.2 |
| main_typ, main, gain_20hz, lp_200hz, thd, settle, supply_current | chain.* | not measured | not measured | not measured | see the specification |

The chain bench stops during start-up at typ and slow_cold in all six attempts (doc/failures.rst), and at
fast_hot its first attempt ran past 75 minutes without finishing, so no whole-circuit figure exists yet.
The chain bench is limited to 60 minutes so that CI stays within its time.

Other measured figures (same run): open-loop gain of the S/H, HPF and LPF OTAs 67.4, 85.3 and 85.7 dB at typ
(HPF 74.2 dB at fast_hot); input-pair gm 0.69, 1.46 and 0.54 uA/V per side at typ. With the HPF bias at
0.7 times nominal the typ corner moves to 0.1816 Hz (runs/hpstep_bias70.txt).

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
| `bash .ci/run` | installs what CI needs, runs the tests and `signoff run` on every configuration |
| `make gds` | draws the HPF capacitor clusters with Magic (`layout/hpf.tcl`) into `build/gds/hpf.gds` |
| `make drc` | checks `build/gds/hpf.gds` with the kit's KLayout deck on one thread, without density |
| `make layout_image` | redraws `doc/hpf_layout.png` from `build/gds/hpf.gds` |

Python packages (numpy, scipy, matplotlib, pytest) come from PyPI into `build/venv`, which `.ci/run` makes.

The chain and hpstep benches run through `scripts/transient_bench.py`, which composes the deck with the
sign-off header and cells and runs ngspice. When ngspice stops with "Timestep too small" (the kit's PSP models
do so at clock edges, at a point that moves with the step pattern), the runner tries again with another
maximum time step, up to six attempts, and logs every attempt as `run.N.log` beside the figures.

## Layout

The HPF's capacitors are drawn by `layout/hpf.tcl` from the kit's `cap_cmim` generator, as two
common-centroid clusters with a ring of dummy units tied to vssa. The CIN, C2 and CF cluster is on the
left and the CG and C1 cluster on the right, and the space between them is kept for the switches and the OTA,
which are not drawn yet. Every capacitor of more than one unit has its centroid on its cluster's centre, so
it shares it with its twin on the other side. The single units (C2, C1 and CG's fast-mode unit) sit one
pitch from the centre, mirrored. The script checks the unit counts and the centroids and stops on an error.

| Cluster | Units (with ring) | Array (um) | Pitch (um) |
|---|---|---|---|
| CIN, C2, CF | 200 and 73 dummies, 13 x 21 | 358.4 x 293.6 | 17.1 x 23.1 |
| CG, C1 | 102 and 51 dummies, 9 x 17 | 290.0 x 190.0 | 17.1 x 21.7 |

Bottom plates are tapped down to Metal4 tracks under each row and top plates up to Metal5 tracks in the
channel above it. Every net ends on a Metal3 bus at the cluster's inner edge, with its pin at the bus's
lower end, named as in `cells/hpf.spice`. The summing nodes and vssa have a pin in each cluster, to be
joined by the OTA's wiring. The kit's deck (main and extra rules) finds no error. Its global density rules,
which a block cannot meet before chip fill, are not part of `make drc`.

![HPF capacitor clusters](doc/hpf_layout.png)

## CPU time

CPU seconds per clock cycle at typ, against the plan's budget, measured with `/usr/bin/time` on the
composed decks (one thread each, machine shared with other runs):

| Deck | CPU s a cycle | Budget | Run |
|---|---|---|---|
| hpstep (HPF and LPF stages, bias, bench clocks) | 0.79 | 0.4 | 40 cycles, maximum step 2 us |
| clock generator alone | 0.85 to 1.2 | part of 1.2 | clock generator bench, typ |
| bias, clock generator and sequencer | 2.3 | part of 1.2 | 80-cycle wake-up deck, typ |
| chain (two copies of the front end) | not measured | 1.2 a copy | the chain stops during start-up |

Every measured figure is over budget. With a 1 us maximum step the hpstep deck took about 590 time points
a cycle, and the clock generator about 690.

## Open items

Everything not yet met or not yet built is listed, with its reason, in `signoff/pending`, which CI prints.
Design failures met on the way are in `doc/failures.rst`, and the review of the plan in
`doc/design_review.rst`.
