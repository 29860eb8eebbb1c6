# Tacvel

Tacvel is a fully differential switched-capacitor band-pass front end for a duty-cycled electrochemical and
biopotential sensor on IHP SG13G2. A sample-and-hold buffer, an attenuated-feedback high-pass filter and a
gain-of-10 lossy integrator run from one 2.5 kHz clock. The passband is 0.159 Hz to 200 Hz with a gain of 10,
from 1.2 V. A SystemVerilog sequencer wakes the front end from power-down.

```
            clk ─► clockgen ─► ph1 ph2 ph1e ph2e (every switch)
  iref ─► bias ─────────────► ib_sh ib_hpf ib_lpf, vcm
  inp,inn ─► S/H ─► HPF (tau 1 s, fast mode 20 ms) ─► LPF (x10, 200 Hz) ─► outp,outn
  wake ─► sequencer ─► en_bias en_sh en_hpf hpf_rst hpf_fast en_lpf ready
```

| Block | File | What it does |
|---|---|---|
| bias | cells/bias.spice | mirrors the 10 nA reference into 5 nA for each OTA; vcm from two equal lv PMOS diodes |
| clockgen | cells/clockgen.spice | two non-overlapping phases and their early copies from clk, delays from RC ramps |
| sh | cells/sh.spice, cells/ota_sh.spice | samples against its own OTA input in ph2 (offset cancelled), drives CIN in ph1, holds in ph2 |
| hpf | cells/hpf.spice, cells/ota_hpf.spice | attenuated-feedback high-pass, reset and fast-settle switches |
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
schematic, fast_hot) against the 0.15 pS allowed.

The clock generator makes each delay from a MIM capacitor charged through a long PMOS in triode, and its
logic is long-channel with 10 fF on each node. Both choices serve the simulator as much as the circuit: the
kit's PSP models have no Newton limiting, and an edge that a time step jumps across can stop a run
(doc/failures.rst).

The HPF reset rule for layout: the chain bench must run on the extracted HPF netlist at every corner once
the HPF is drawn, since layout capacitance across CF lowers the 20 Hz gain while it hardly moves the corner.

## Results

The table of results is taken from the CI run of this tree and added once that run ends.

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
| `make clocks` | writes the bench clocks, `benches/include/clocks.inc`, from `scripts/write_bench_clocks.py` |
| `make c2check` | checks the noise script's transfers from C2 and from the HPF OTA's two noise instants against a seeded transient run at typ (about 25 minutes) and writes `runs/c2_noise_check.txt` |
| `bash .ci/run` | installs what CI needs, runs the tests and `signoff run` on every configuration |

Python packages (numpy, scipy, matplotlib, pytest) come from PyPI into `build/venv`, which `make` sets up.

The chain bench is `scripts/chain_bench.py`. It writes runs A and B from `benches/chain.sp`, each in its own
folder with its own sequencer, starts both as one-thread ngspice processes side by side, and measures both
once they end. Each run goes once, with the deck's fixed options: a stopped run fails the bench, and
nothing retries it. The other benches are plain decks with a post script where a fit is needed.

The noise bench is `scripts/noise_bench.py`. It runs `.noise` on each OTA and reads its input capacitance,
runs `benches/loops.sp` at the same temperature for each phase's closed-loop gain, and takes every term
through its own transfer in `tacvel/noise.py`: each source where it is sampled (the HPF OTA at the end of
ph1 and of ph2, the S/H's OTA twice, the LPF OTA at the end of ph2 and of the next ph1), its white part as
independent samples and its flicker with the instants correlated. A chopped HPF OTA moves the flicker of
the devices inside its chopper to fclk/2 (printed as `hpf_flicker_at_half_clock_uvrms`, outside the total),
adds the chopper's kT/C term from its input's gate-side capacitance, and lists the devices left unchopped.
The figures are recorded in `runs/noise_estimate.txt`.

## CPU time

The CPU seconds a cycle of each bench are taken from the same CI run.

## Open items

Everything not yet met or not yet built is listed, with its reason, in `signoff/pending`, which CI prints.
Design failures met on the way are in `doc/failures.rst`, and the review of the plan in
`doc/design_review.rst`.
