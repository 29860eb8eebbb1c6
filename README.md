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

The high-pass stage carries the attenuated-feedback technique of a 0.6 um, 1.6 V weak-inversion design to
SG13G2 at 1.2 V. In ph2 the OTA turns C1's sample of its output into an attenuated copy on CG, C2 takes the
opposite output's copy, and in ph1 C2 gives that charge to the summing node, so that
tau = CG (CF + C1) / (C1 C2 fclk) = 1 s with C1 = C2 = 1 unit, CIN = CG = 50 units and CF = 49 units
(C1 sits beside CF in ph1 and completes the 50). The unit is a 350 fF cap_cmim.

## Results

RESULTS_TABLE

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

Python packages (numpy, scipy, matplotlib, pytest) come from PyPI into `build/venv`, which `.ci/run` makes.
