#!/usr/bin/env python3
"""C2 noise check."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import write_bench_clocks  # noqa: E402
from tacvel import noise  # noqa: E402
from tacvel.waves import WaveError, cycle_samples, read_waves  # noqa: E402

# The noise run puts a trrandom source in series with each C2, a new Gaussian value each half cycle, so each
# ph1 hands the summing node C2 (v(ph2) - v(ph1)) of two independent kT/C samples: the variance 2 kT C2 of
# tacvel.noise's C2 term. The quiet twin has no sources and removes offsets and clock feedthrough; the
# recorded sources, through tacvel.noise's transfer from C2, must give the difference of the two runs.

# define the run
PERIOD_S = 400e-6
CYCLES = 2500                # one time constant of the slow loop
FIRST_CYCLE = 10             # reset ends before cycle 5; the sources start with cycle 10
SAMPLE_DELAY_S = 195e-6      # end of ph1, as hpstep samples
SEED = 1
# Ten times kT/C2 keeps the difference of the runs far above the simulator's tolerance (reltol 1e-4 of
# 0.6 V is 60 uV); the stages are linear at the few mV that this gives.
SCALE = 10.0
C2_F = noise.HPF_UNIT_F

# name the C2 lines of the HPF cell that get a source
C2_LINE = re.compile(r"^(XC2_(p|n)) b2_\2 a2_\2 (cap_cmim .*)$", re.M)

DECK = """* C2 noise check, {label}
.include {header}
.include netlist.spice
.include clocks.inc
.param period={period}
.param sigma={sigma}

* supply
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Vssa vssa 0 0
Vssd vssd 0 0
Iref vdda iref 10n

* hold reset for cycles 0..4, enables on from the start, slow mode
Ven enable_source 0 {{vddd}}
Ren enable_source enable 1k
Cwire_enable enable 0 20f
Vrst reset_source 0 pwl(0 {{vddd}} {{5*period-100u}} {{vddd}} {{5*period-100u+10n}} 0)
Rrst reset_source reset 1k
Cwire_reset reset 0 20f
Vfast fast_source 0 0
Rfast fast_source fast 1k
Cwire_fast fast 0 20f

* hold the input at mid-supply through 10 kOhm a side
Vcommon common 0 {{vdd/2}}
Rin_p common inp 10k
Rin_n common inn 10k

* the HPF stage with its bias and its real load, the LPF
Xbias iref enable ib_sh ib_hpf ib_lpf vcm vdda vssa bias
Xhpf inp inn high_p high_n ph1 ph2 ph1e ph2e vcm ib_hpf enable reset fast vdda vssa vddd vssd hpf
Xlpf high_n high_p out_p out_n ph1 ph2 ph1e ph2e vcm ib_lpf enable vdda vssa lpf
Cload_p out_p vssa 1p
Cload_n out_n vssa 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
setseed {seed}
save out_p out_n xhpf.a2_p xhpf.a2c_p xhpf.a2_n xhpf.a2c_n
tran 1u {stop} 0 2u
let outp = v(out_p)
let outn = v(out_n)
let source_p = v(xhpf.a2c_p) - v(xhpf.a2_p)
let source_n = v(xhpf.a2c_n) - v(xhpf.a2_n)
wrdata c2noise.txt outp outn source_p source_n
.endc
.end
"""


class CheckError(Exception):
    """A run that cannot be made or measured."""


def say(message):
    print(f"c2_noise_check: {message}", file=sys.stderr, flush=True)


def with_sources(netlist_text):
    """The netlist with a trrandom source in series with each C2 plate on the a side."""
    found = C2_LINE.findall(netlist_text)
    if sorted(side for _, side, _ in found) != ["n", "p"]:
        raise CheckError(f"expected one C2 line a side in the HPF cell, found {len(found)}")
    source = ("{name} b2_{side} a2c_{side} {device}\n"
              "Vc2noise_{side} a2c_{side} a2_{side} dc 0 trrandom(2 200u {delay} {{sigma}} 0)")
    # The sources change at the half-cycle boundaries, in the gaps between the phases.
    delay = f"{FIRST_CYCLE * PERIOD_S:.6g}"
    return C2_LINE.sub(lambda match: source.format(name=match.group(1), side=match.group(2),
                                                   device=match.group(3), delay=delay), netlist_text)


def write_run(folder, label, header, netlist_text, sigma):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist_text)
    lines = []
    for name, rise, fall in write_bench_clocks.PHASES:
        lines += write_bench_clocks.source(name, write_bench_clocks.vertices(rise, fall, cycles=CYCLES + 1))
    (folder / "clocks.inc").write_text("* Bench clocks, written by scripts/c2_noise_check.py\n"
                                       + "\n".join(lines) + "\n" + write_bench_clocks.FOOTER)
    (folder / "run.sp").write_text(DECK.format(label=label, header=header, period=PERIOD_S, sigma=sigma,
                                               seed=SEED, stop=f"{(CYCLES + 0.5) * PERIOD_S:.6g}"))


def held_per_cycle(waves, column, first, stop):
    """Volts that each cycle's ph1 hands on: the source in the previous ph2 minus the source in this ph1."""
    in_ph1 = cycle_samples(waves, column, first, stop, PERIOD_S, 100e-6)
    in_ph2 = cycle_samples(waves, column, first - 1, stop - 1, PERIOD_S, 300e-6)
    return in_ph2 - in_ph1


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError as error:
        say(f"${error.args[0]} is not set; run this bench through signoff")
        return 2
    sigma = SCALE * np.sqrt(noise.BOLTZMANN * kelvin / C2_F)
    try:
        # write both runs
        netlist_text = with_sources(netlist.read_text())
        runs = {"noise": sigma, "quiet": 0.0}
        for label, value in runs.items():
            write_run(folder / label, label, header, netlist_text, value)
        say(f"sources of {sigma * 1e6:.4g} uV sigma ({SCALE:g} times kT/C2 at {kelvin:.2f} K), seed {SEED},"
            f" {CYCLES} cycles")

        # run both side by side
        processes = {}
        for label in runs:
            with open(folder / label / "run.log", "wb") as log:
                processes[label] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder / label,
                                                    stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
            say(f"run {label} started, process {processes[label].pid}")
        cpu_seconds = 0.0
        for label, process in processes.items():
            _, status, usage = os.wait4(process.pid, 0)
            code = os.waitstatus_to_exitcode(status)
            cpu_seconds += usage.ru_utime + usage.ru_stime
            log = (folder / label / "run.log").read_text(errors="replace")
            say(f"run {label} ended with code {code}, {usage.ru_utime + usage.ru_stime:.1f} CPU s")
            if code != 0 or re.search(r"Timestep too small|^\s*Error|simulation\(s\) aborted", log, re.M):
                raise CheckError(f"run {label} failed; see {label}/run.log")

        # sample the LPF output and the sources
        waves = {label: read_waves(folder / label / "c2noise.txt", ("outp", "outn", "source_p", "source_n"),
                                   tie=1e-15)
                 for label in runs}
        first, stop = FIRST_CYCLE, CYCLES
        outputs = {label: cycle_samples(run, run["outp"] - run["outn"], first, stop, PERIOD_S, SAMPLE_DELAY_S)
                   for label, run in waves.items()}
        difference = outputs["noise"] - outputs["quiet"]
        held = (held_per_cycle(waves["noise"], "source_p", first, stop)
                - held_per_cycle(waves["noise"], "source_n", first, stop))
        say(f"held charge {np.std(held) * 1e6:.4g} uV rms a cycle, expected {2 * sigma * 1e6:.4g} uV")
    except (CheckError, WaveError, noise.NoiseError, OSError) as error:
        say(f"error: {error}")
        return 1

    # take the sources through the noise script's transfer; find the cycle offset and gain
    predicted = noise.c2_response(noise.FrontEnd(), held)
    best = None
    for lag in range(-2, 3):
        shifted = np.roll(predicted, lag)[5:]
        gain = float(np.dot(difference[5:], shifted) / np.dot(shifted, shifted))
        residual = float(np.std(difference[5:] - gain * shifted) / np.std(difference[5:]))
        if best is None or residual < best[2]:
            best = (lag, gain, residual)
    lag, gain, residual = best

    # compare the term itself
    terms = noise.noise_terms(kelvin, front=noise.FrontEnd(),
                              exclude=[term for term in noise.TERMS if term != "c2_ktc"])
    figures = {"cycles": f"{stop - first}",
               "difference_rms_mv": f"{np.std(difference) * 1e3:.4g}",
               "predicted_rms_mv": f"{np.std(predicted) * 1e3:.4g}",
               "transfer_gain": f"{gain:.4f}",
               "transfer_lag_cycles": f"{lag}",
               "residual_fraction": f"{residual:.4f}",
               "c2_term_uvrms": f"{terms['c2_ktc']:.4g}",
               "c2_term_from_run_uvrms": f"{terms['c2_ktc'] * abs(gain):.4g}",
               "cpu_s_per_cycle": f"{cpu_seconds / (2 * CYCLES):.4g}"}
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
