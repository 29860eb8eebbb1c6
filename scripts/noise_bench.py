#!/usr/bin/env python3
"""Noise bench

Runs .noise on each OTA, held open at AC with its DC set through chokes, and takes every noise term of
the front end through its own transfer (tacvel.noise). ngspice has no periodic noise analysis, so the
figure is an estimate from .noise plus folded kT/C.
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tacvel import noise  # noqa: E402

OTAS = ("ota_sh", "ota_hpf", "ota_lpf")

# The HPF OTA has the chopper's two ports before ib; .noise holds it in state A.
CHOPPER_PORTS = {"ota_hpf": "chop chop_bar "}

# Closed-loop bandwidths of the S/H in ph1 and the HPF in ph2, from the loops bench at typ (unity-gain
# frequency of the loop gain). They set how far the white OTA noise folds.
SH_LOOP_HZ = 5.0e3
HPF_LOOP_HZ = 11.0e3

DECK = """* {ota} input-referred noise
.include {header}
.include {netlist}
.option sparse
Vdd vdda 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Ven en 0 {{vdd}}
Vph1 ph1 0 {{vdd}}
Vph2 ph2 0 0
Vchop chop 0 {{vdd}}
Vchop_bar chop_bar 0 0
Iib ib 0 5n
Xota inp inn outp outn vcm ph1 ph2 {chopper}ib en vdda 0 {ota}

* close the loop at DC only
Lfeedback_p outp feedback_n 1e18
Lfeedback_n outn inp 1e18
Cground_p inp vcm 1
Cground_n feedback_n vcm 1
Vsignal inn feedback_n dc 0 ac 1
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
Cload_p outp 0 1p
Cload_n outn 0 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(outp,outn) Vsignal dec 20 0.01 1e6
setplot noise1
wrdata {ota}_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def say(message):
    print(f"noise_bench: {message}", file=sys.stderr, flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # run .noise on each OTA
    spectra = {}
    for ota in OTAS:
        deck = DECK.format(ota=ota, header=header, netlist=netlist, chopper=CHOPPER_PORTS.get(ota, ""))
        (folder / f"{ota}_noise.sp").write_text(deck)
        say(f"running .noise on {ota}")
        run = subprocess.run(["ngspice", "-b", f"{ota}_noise.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{ota}_noise.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
            say(f"ngspice failed on {ota}, see {ota}_noise.log")
            return 1
        spectra[ota.removeprefix("ota_")] = noise.read_spectrum(folder / f"{ota}_noise.txt")

    # take each term through its own transfer
    front = noise.FrontEnd.with_unit(noise.HPF_UNIT_F, hpf_loop_hz=HPF_LOOP_HZ, sh_loop_hz=SH_LOOP_HZ)
    say(f"estimating at {kelvin:.2f} K")
    noise.print_terms(noise.noise_terms(kelvin, front=front, **spectra))
    return 0


if __name__ == "__main__":
    sys.exit(main())
