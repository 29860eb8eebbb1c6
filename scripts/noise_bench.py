#!/usr/bin/env python3
"""Noise bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from chain_bench import FAILED, STOPPED, BenchError, check_start_up_file, inline  # noqa: E402
from tacvel import noise  # noqa: E402
from tacvel.waves import WaveError  # noqa: E402

OTAS = ("ota_sh", "ota_hpf", "ota_lpf")
OTA_SCHEMATICS = {ota: ROOT / "cells" / f"{ota}.spice" for ota in OTAS}
LOOPS_DECK = ROOT / "benches" / "loops.sp"

# name the ports of each OTA, and the chopper's two, which come after ph2
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ph1", "ph2", "ib", "en", "vdda", "vssa"]
CHOPPER_PORTS = ["chop", "chop_bar"]

# name the devices inside the chopped HPF OTA's chopper
# The chopper swaps at the input pair's gates, between the folding nodes and the PMOS cascodes, and
# between the sinks and the NMOS cascodes (cells/ota_hpf.spice on branch issue6-ota, commit b28d2df).
CHOPPED_DEVICES = ("xminput_a", "xminput_b", "xmfold_a", "xmfold_b", "xmsink_a", "xmsink_b")

NOISE_DECK = """* {ota} input-referred noise
.include {header}
.include {netlist}
.option sparse
Vdd vdda 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Ven en 0 {{vdd}}
Vph1 ph1 0 {{vdd}}
Vph2 ph2 0 0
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
noise v(outp,outn) Vsignal dec 20 0.01 1e8 1
setplot noise1
wrdata {ota}_noise.txt onoise_spectrum inoise_spectrum
wrdata {ota}_devices.txt all
.endc
.end
"""

INPUT_DECK = """* {ota} input capacitance
.include {header}
.include {netlist}
Vdd vdda 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Ven en 0 {{vdd}}
Vph1 ph1 0 {{vdd}}
Vph2 ph2 0 0
Iib ib 0 5n
Xota inp inn outp outn vcm ph1 ph2 {chopper}ib en vdda 0 {ota}

* close the loop at DC only and drive the inputs apart
* The pair's tail is a virtual ground for the differential drive, so the current into one input over
* its voltage is the capacitance of that input's gate node.
Lfeedback_p outp feedback_n 1e18
Lfeedback_n outn feedback_p 1e18
Cground_p feedback_p vcm 1
Cground_n feedback_n vcm 1
Vdrive_p inp feedback_p dc 0 ac 0.5
Vdrive_n inn feedback_n dc 0 ac -0.5
Ecmfb cmfb_level 0 vol='v(xota.nominal)+(v(outp)+v(outn))/2-v(vcm)'
Lcmfb cmfb_level xota.cmfb 1e18
Cload_p outp 0 1p
Cload_n outn 0 1p

.control
ac lin 1 100 100
let input_imaginary = imag(i(vdrive_p))
let input_ff = -1e15*input_imaginary/(2*pi*100*0.5)
echo "input_ff = $&input_ff"
.endc
.end
"""


def say(message):
    print(f"noise_bench: {message}", file=sys.stderr, flush=True)


def chopper_ports(netlist_text, ota):
    """The ports to add for the chopper in state A (chop high), or none for an OTA without one."""
    found = re.findall(rf"^\.subckt\s+{ota}\s+(.*)$", netlist_text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"the netlist has {len(found)} definitions of {ota}, expected one")
    ports = found[0].split()
    if ports == PORTS:
        return ""
    if ports == PORTS[:7] + CHOPPER_PORTS + PORTS[7:]:
        return "vdda 0 "
    raise BenchError(f"{ota} has ports {' '.join(ports)}; expected {' '.join(PORTS)}, with chop chop_bar"
                     " after ph2 for a chopper")


def run_deck(folder, name, text):
    """Run one deck in folder; fail on a stop, an error line or a non-zero exit."""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or STOPPED.search(log) or FAILED.search(log):
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return log


def printed(log, name, source):
    """The number that a deck printed as 'name = value'."""
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {name} {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{source} printed {name} = {found[0]}, not a number") from None


def loops_deck(header, netlist):
    """The loops deck behind the sign-off header and cells, its own OTA includes dropped."""
    title, *body = LOOPS_DECK.read_text().splitlines()
    body = [line for line in body if not re.match(r"\.include\s+cells/", line, re.I)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *inline(body)]) + "\n"


def main():
    """Run .noise on each OTA, read its input capacitance, run the loops deck, and print every term.

    ngspice has no periodic noise analysis, so the figure is an estimate from .noise plus folded kT/C,
    each term through its own transfer (tacvel.noise), with each phase's closed-loop gain from the loops
    deck at the same temperature. An HPF OTA with chopper ports is held in state A for .noise; the flicker
    of the devices inside its chopper moves to fclk/2, and the rest is listed device by device.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError as error:
        say(f"${error.args[0]} is not set; run this bench through signoff")
        return 2
    try:
        check_start_up_file(os.environ)
        netlist_text = Path(netlist).read_text()

        # add the schematic of each OTA that a drawn cell hides
        # The extracted HPF is flat, so its OTA has no subcircuit of its own to run .noise on.
        hidden = [ota for ota in OTAS if not re.search(rf"^\.subckt\s+{ota}\s", netlist_text, re.M | re.I)]
        if hidden:
            say(f"taking {', '.join(hidden)} from the schematic, which the drawn cell hides")
            lines = [f".include {Path(netlist).resolve()}"] + [f".include {OTA_SCHEMATICS[ota]}" for ota in hidden]
            netlist = str(folder / "cells_with_otas.spice")
            Path(netlist).write_text("\n".join(lines) + "\n")
            netlist_text += "".join(OTA_SCHEMATICS[ota].read_text() for ota in hidden)

        # run .noise on each OTA and read its input capacitance
        spectra, devices, input_f, chopped = {}, {}, {}, False
        for ota in OTAS:
            chopper = chopper_ports(netlist_text, ota)
            stage = ota.removeprefix("ota_")
            chopped |= stage == "hpf" and bool(chopper)
            text = dict(ota=ota, header=header, netlist=netlist, chopper=chopper)
            say(f"running .noise on {ota}" + (", chopper held in state A" if chopper else ""))
            run_deck(folder, f"{ota}_noise", NOISE_DECK.format(**text))
            spectra[stage] = noise.read_spectrum(folder / f"{ota}_noise.txt")
            devices[stage] = noise.read_devices(folder / f"{ota}_devices.txt")
            log = run_deck(folder, f"{ota}_input", INPUT_DECK.format(**text))
            input_f[stage] = 1e-15 * printed(log, "input_ff", f"{ota}_input.sp")
            say(f"{ota}: {spectra[stage][0].size} points, input capacitance {input_f[stage] * 1e15:.4g} fF")
            if not 0 < input_f[stage] < 5e-12:
                raise BenchError(f"{ota} input capacitance {input_f[stage] * 1e15:.4g} fF is not plausible")

        # run the loops deck for each phase's closed-loop gain
        say("running the loops deck at the same temperature")
        run_deck(folder, "loops", loops_deck(header, netlist))
        loops = noise.read_loops(folder / "loops_closed.txt")

        # split the HPF OTA at its chopper
        front = noise.FrontEnd(hpf_sum=noise.HPF_SUM_WIRE_F + input_f["hpf"],
                               lpf_sum=noise.LPF_SUM_WIRE_F + input_f["lpf"],
                               sh_hold=noise.SH_HOLD_WIRE_F + input_f["sh"],
                               cgg=input_f["hpf"] if chopped else None)
        inside = None
        outside = devices["hpf"]
        if chopped:
            inside = noise.chopped_part(devices["hpf"], CHOPPED_DEVICES)
            outside = {name: spectrum for name, spectrum in devices["hpf"].items() if name not in CHOPPED_DEVICES}
            say(f"chopped HPF OTA: Cgg {front.cgg * 1e15:.4g} fF; {', '.join(CHOPPED_DEVICES)} inside the chopper")
        else:
            say("HPF OTA without a chopper: its flicker stays in band, and there is no chopper kT/C term")

        # take each term through its own transfer
        say(f"estimating at {kelvin:.2f} K")
        terms = noise.noise_terms(kelvin, front=front, loops=loops, chopped=inside, **spectra)
        moved = noise.chopped_flicker_moved(inside, front) if chopped else None
        table = noise.device_flicker_terms(outside, front)
    except (BenchError, WaveError, noise.NoiseError, OSError) as error:
        say(f"error: {error}")
        return 1

    # list the HPF devices left unchopped
    say("HPF OTA flicker in band by device left unchopped, uVrms at the input:")
    for name, value in table.items():
        if value >= 0.01:
            say(f"  {name:24s} {value:8.3f}")
    noise.print_terms(terms, moved)
    return 0


if __name__ == "__main__":
    sys.exit(main())
