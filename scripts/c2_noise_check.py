#!/usr/bin/env python3
"""C2 noise check."""
import argparse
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
# A 1 mV source at the OTA's input moves the LPF output by about 18 mV rms, most of it through the
# ph1 sample; the ph2 sample gives about 3 mV.
OTA_SIGMA_V = 1e-3

# name the lines of the HPF cell that get a source
C2_LINE = re.compile(r"^(XC2_(p|n)) b2_\2 a2_\2 (cap_cmim .*)$", re.M)
OTA_LINE = re.compile(r"^Xota sum_n sum_p (outp outn .* ota_hpf)$", re.M)

DECK = """* C2 noise check, {label}
.include {header}
.include netlist.spice
.include clocks.inc
.param period={period}
.param sigma={sigma}
.param ota_sigma={ota_sigma}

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
Rin_p common fed_p 10k
Rin_n common fed_n 10k

* feed CIN from an ideal source through one lv NMOS switch, on in ph1, floating in ph2
XSfeed_p fed_p ph1 inp vssa sg13_lv_nmos w=0.6u l=0.5u
XSfeed_n fed_n ph1 inn vssa sg13_lv_nmos w=0.6u l=0.5u
Cwire_in_p inp vssa 100f
Cwire_in_n inn vssa 100f

* the HPF stage with its bias and its real load, the LPF
Xbias iref enable ib_sh ib_hpf ib_lpf vcm vdda vssa bias
Xhpf inp inn high_p high_n ph1 ph2 ph1e ph2e chop chop_bar vcm ib_hpf enable reset fast vdda vssa vddd vssd hpf
Xlpf high_n high_p out_p out_n ph1 ph2 ph1e ph2e vcm ib_lpf enable vdda vssa lpf
Cload_p out_p vssa 1p
Cload_n out_n vssa 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
setseed {seed}
save out_p out_n xhpf.a2_p xhpf.a2c_p xhpf.a2_n xhpf.a2c_n xhpf.sum_p xhpf.sum_shifted_p
tran 1u {stop} 0 2u
let outp = v(out_p)
let outn = v(out_n)
let source_p = v(xhpf.a2c_p) - v(xhpf.a2_p)
let source_n = v(xhpf.a2c_n) - v(xhpf.a2_n)
let ota_source = v(xhpf.sum_shifted_p) - v(xhpf.sum_p)
wrdata c2noise.txt outp outn source_p source_n ota_source
.endc
.end
"""


class CheckError(Exception):
    """A run that cannot be made or measured."""


def say(message):
    print(f"c2_noise_check: {message}", file=sys.stderr, flush=True)


def with_sources(netlist_text):
    """The netlist with a trrandom source in series with each C2 plate on the a side, and one at the HPF OTA's input."""
    found = C2_LINE.findall(netlist_text)
    if sorted(side for _, side, _ in found) != ["n", "p"]:
        raise CheckError(f"expected one C2 line a side in the HPF cell, found {len(found)}")
    if len(OTA_LINE.findall(netlist_text)) != 1:
        raise CheckError("expected one line 'Xota sum_n sum_p outp outn ... ota_hpf' in the HPF cell")
    source = ("{name} b2_{side} a2c_{side} {device}\n"
              "Vc2noise_{side} a2c_{side} a2_{side} dc 0 trrandom(2 200u {delay} {{sigma}} 0)")
    # The sources change at the half-cycle boundaries, in the gaps between the phases.
    delay = f"{FIRST_CYCLE * PERIOD_S:.6g}"
    text = C2_LINE.sub(lambda match: source.format(name=match.group(1), side=match.group(2),
                                                   device=match.group(3), delay=delay), netlist_text)
    # shift the OTA's negative input off its summing node
    # The OTA holds its inputs together, so the summing nodes part by the source, as they part by the OTA's
    # own input noise.
    ota = ("Xota sum_n sum_shifted_p {rest}\n"
           "Vota_noise sum_shifted_p sum_p dc 0 trrandom(2 200u {delay} {{ota_sigma}} 0)")
    return OTA_LINE.sub(lambda match: ota.format(rest=match.group(1), delay=delay), text)


def write_run(folder, label, header, netlist_text, sigma, ota_sigma):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.spice").write_text(netlist_text)
    lines = []
    for name, rise, fall in write_bench_clocks.PHASES:
        lines += write_bench_clocks.source(name, write_bench_clocks.vertices(rise, fall, cycles=CYCLES + 1))
    (folder / "clocks.inc").write_text("* Bench clocks, written by scripts/c2_noise_check.py\n"
                                       + "\n".join(lines) + "\n" + write_bench_clocks.FOOTER)
    (folder / "run.sp").write_text(DECK.format(label=label, header=header, period=PERIOD_S, sigma=sigma,
                                               ota_sigma=ota_sigma, seed=SEED,
                                               stop=f"{(CYCLES + 0.5) * PERIOD_S:.6g}"))


def held_per_cycle(waves, column, first, stop):
    """Volts that each cycle's ph1 hands on: the source in the previous ph2 minus the source in this ph1."""
    in_ph1 = cycle_samples(waves, column, first, stop, PERIOD_S, 100e-6)
    in_ph2 = cycle_samples(waves, column, first - 1, stop - 1, PERIOD_S, 300e-6)
    return in_ph2 - in_ph1


def regressors(front, held, ota_ph1, ota_ph2):
    """Each source's predicted LPF output, read at the end of ph1.

    held[n] is C2's, entering like a(n-1) through front.from_c2. ota_ph1[n] and ota_ph2[n] are the
    summing nodes' differential volts in ph1 and ph2 of cycle n; they reach y through hpf_from_ph1_sum
    and hpf_from_ph2_sum, and the LPF read at the end of ph1 adds the cycle that from_c2 already holds.
    The LPF takes the HPF's outputs crossed, so the run's output is minus the model's q. The source sits
    outside the OTA's gates, so its input capacitance is no load on it, and the summing nodes keep only
    their wiring (FrontEnd's default).
    """
    return {"c2": -noise.respond(front, front.from_c2, held),
            "ota_ph1": -noise.respond(front, lambda f: front.delay(f) * front.hpf_from_ph1_sum(f) * front.lpf(f),
                                      ota_ph1),
            "ota_ph2": -noise.respond(front, lambda f: front.delay(f) * front.hpf_from_ph2_sum(f) * front.lpf(f),
                                      ota_ph2)}


def fit(difference, predicted, skip=5, lags=range(-2, 3)):
    """The lag, the gain of each regressor and the fraction of the difference left, by least squares."""
    best = None
    names = list(predicted)
    for lag in lags:
        columns = np.stack([np.roll(predicted[name], lag)[skip:] for name in names], axis=1)
        gains, *_ = np.linalg.lstsq(columns, difference[skip:], rcond=None)
        residual = float(np.std(difference[skip:] - columns @ gains) / np.std(difference[skip:]))
        if best is None or residual < best[2]:
            best = (lag, dict(zip(names, (float(gain) for gain in gains))), residual)
    return best


def run_all(folder, runs, serial):
    """Run each deck, side by side or one after the other; fail if any stops or errs."""
    processes = {}
    cpu_seconds = 0.0
    for label in runs:
        with open(folder / label / "run.log", "wb") as log:
            processes[label] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder / label,
                                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        say(f"run {label} started, process {processes[label].pid}")
        if serial:
            cpu_seconds += finish(folder, label, processes.pop(label))
    for label, process in processes.items():
        cpu_seconds += finish(folder, label, process)
    return cpu_seconds


def finish(folder, label, process):
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    log = (folder / label / "run.log").read_text(errors="replace")
    say(f"run {label} ended with code {code}, {cpu_seconds:.1f} CPU s")
    if code != 0 or re.search(r"Timestep too small|^\s*Error|simulation\(s\) aborted", log, re.M):
        raise CheckError(f"run {label} failed; see {label}/run.log")
    return cpu_seconds


def measure(folder, kelvin, sigma):
    """The check's figures from the two runs in folder."""
    # sample the LPF output and the sources
    waves = {label: read_waves(folder / label / "c2noise.txt",
                               ("outp", "outn", "source_p", "source_n", "ota_source"), tie=1e-15)
             for label in ("noise", "quiet")}
    first, stop = FIRST_CYCLE, CYCLES
    outputs = {label: cycle_samples(run, run["outp"] - run["outn"], first, stop, PERIOD_S, SAMPLE_DELAY_S)
               for label, run in waves.items()}
    difference = outputs["noise"] - outputs["quiet"]
    held = (held_per_cycle(waves["noise"], "source_p", first, stop)
            - held_per_cycle(waves["noise"], "source_n", first, stop))
    # The summing nodes part by minus the source: the OTA holds sum_n at sum_p plus the source.
    ota_ph1 = -cycle_samples(waves["noise"], "ota_source", first, stop, PERIOD_S, 100e-6)
    ota_ph2 = -cycle_samples(waves["noise"], "ota_source", first, stop, PERIOD_S, 300e-6)
    say(f"held charge {np.std(held) * 1e6:.4g} uV rms a cycle, expected {2 * sigma * 1e6:.4g} uV;"
        f" OTA source {np.std(ota_ph1) * 1e6:.4g} and {np.std(ota_ph2) * 1e6:.4g} uV rms in ph1 and ph2")

    # take the sources through the noise script's transfers; find the cycle offset and gains
    front = noise.FrontEnd()
    predicted = regressors(front, held, ota_ph1, ota_ph2)
    lag, gains, residual = fit(difference, predicted)

    # compare the term itself
    terms = noise.noise_terms(kelvin, front=front, exclude=[term for term in noise.TERMS if term != "c2_ktc"])
    parts = {name: np.std(values) for name, values in predicted.items()}
    figures = {"cycles": f"{stop - first}",
               "difference_rms_mv": f"{np.std(difference) * 1e3:.4g}",
               "predicted_rms_mv": f"{np.std(sum(predicted.values())) * 1e3:.4g}",
               "c2_predicted_rms_mv": f"{parts['c2'] * 1e3:.4g}",
               "ota_ph1_predicted_rms_mv": f"{parts['ota_ph1'] * 1e3:.4g}",
               "ota_ph2_predicted_rms_mv": f"{parts['ota_ph2'] * 1e3:.4g}",
               "transfer_gain": f"{gains['c2']:.4f}",
               "ota_ph1_gain": f"{gains['ota_ph1']:.4f}",
               "ota_ph2_gain": f"{gains['ota_ph2']:.4f}",
               "transfer_lag_cycles": f"{lag}",
               "residual_fraction": f"{residual:.4f}",
               "c2_term_uvrms": f"{terms['c2_ktc']:.4g}",
               "c2_term_from_run_uvrms": f"{terms['c2_ktc'] * abs(gains['c2']):.4g}"}
    return figures


def main(argv=None):
    """Check the C2 term and the HPF OTA's two instants against a seeded transient of the HPF and LPF stages.

    Design review, finding 1. A trrandom source in series with each C2 holds a new Gaussian value in each
    half cycle, so each cycle's ph1 hands the summing node the charge C2 (v(ph2) - v(ph1)) of two
    independent kT/C samples, the variance 2 kT C2 that tacvel.noise gives the term. A third source at
    the HPF OTA's input does the same for the summing nodes' volts at the end of ph1 and of ph2, the
    samples through which tacvel.noise takes the OTA's noise. A twin run without the sources removes the
    circuit's own offsets and clock feedthrough. The recorded sources, taken through tacvel.noise's
    transfers to the LPF output, must reproduce the difference of the two runs, each with a gain near 1.

    CIN is fed through one lv NMOS switch on ph1, so it floats in ph2 as it does behind the S/H. Run it
    through `make c2check`, which records the figures in runs/c2_noise_check.txt.
    """
    parser = argparse.ArgumentParser(description="C2 and HPF OTA noise check against a seeded transient")
    parser.add_argument("--serial", action="store_true",
                        help="run the two transients one after the other, for a machine shared with other work")
    arguments = parser.parse_args(argv)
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
        runs = {"noise": (sigma, OTA_SIGMA_V), "quiet": (0.0, 0.0)}
        for label, (value, ota_value) in runs.items():
            write_run(folder / label, label, header, netlist_text, value, ota_value)
        say(f"sources of {sigma * 1e6:.4g} uV sigma ({SCALE:g} times kT/C2 at {kelvin:.2f} K) on C2 and"
            f" {OTA_SIGMA_V * 1e6:.4g} uV at the OTA input, seed {SEED}, {CYCLES} cycles")

        # run both and measure
        cpu_seconds = run_all(folder, runs, arguments.serial)
        figures = measure(folder, kelvin, sigma)
        figures["cpu_s_per_cycle"] = f"{cpu_seconds / (len(runs) * CYCLES):.4g}"
    except (CheckError, WaveError, noise.NoiseError, OSError) as error:
        say(f"error: {error}")
        return 1

    # print the figures
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
