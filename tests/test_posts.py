"""Chain and hpstep post scripts on synthetic runs."""

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CHAIN = load_script("chain_post")
HPSTEP = load_script("hpstep_post")
T = CHAIN.PERIOD_S


def write_run(path, output_ph1, output_ph2, currents=None):
    """A wrdata file: differential output ph1[k] through ph1 and ph2[k] through ph2, currents per cycle."""
    offsets = np.array([1e-9, 198e-6, 200e-6, T - 1e-9])
    cycles = np.arange(len(output_ph1))
    time = np.concatenate(([0.0], (cycles[:, None] * T + offsets).ravel()))

    def held(ph1, ph2):
        values = np.column_stack([ph1, ph1, ph2, ph2]).ravel()
        return np.concatenate(([values[0]], values))

    output = held(output_ph1, output_ph2)
    columns = {"time": time, "outp": 0.6 + output / 2, "outn": 0.6 - output / 2}
    for name, per_cycle in (currents or {}).items():
        columns[name] = held(per_cycle, per_cycle)
    lines = [" " + "  ".join(f"{name:16s}" for name in columns)]
    rows = np.column_stack(list(columns.values()))
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder=None, environment=None):
    arguments = [sys.executable, str(ROOT / "scripts" / script)] + ([str(folder)] if folder else [])
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env={**os.environ, **(environment or {})})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# chain

OFFSET_V = 3e-3
SETTLE_TAU = 30.0
GAIN_20HZ_DB = 19.8
DROOP_DB = -2.9
THIRD_DBC = -46.0


def chain_case(folder, stop_c=450, settled=True):
    """Runs A, B and C, in the run folders a, b and c, built from the script's own table, with known figures."""
    wake = CHAIN.WAKE_CYCLE

    def settling(stop):
        cycles = np.arange(stop)
        return cycles, cycles * T + CHAIN.SAMPLE_DELAY_S, np.where(
            cycles >= wake, OFFSET_V + 0.2 * np.exp(-(cycles - wake) / SETTLE_TAU), 0.35)

    # run A: settle from 200 mV onto the offset, then add the 50 Hz tone
    cycles, times, output = settling(430)
    awake = cycles >= wake
    tone = (cycles >= 320) & (cycles < 430)
    fundamental = 10 * CHAIN.TONE_AMPLITUDE_V
    output += tone * (fundamental * np.sin(2 * np.pi * CHAIN.TONE_HZ * times + 0.5)
                      + fundamental * 10 ** (THIRD_DBC / 20) * np.sin(2 * np.pi * 3 * CHAIN.TONE_HZ * times)
                      + 0.4 * (times - 320 * T))
    if not settled:
        output[319] += 0.02

    # draw 5 nA asleep, a 2 uA surge in the wake cycle, 250 nA in all awake
    idda = np.where(awake, 200e-9, 5e-9)
    idda[wake] = 2e-6
    currents = {"idda": idda, "iddd": np.where(awake, 40e-9, 1e-9), "iiref": np.full(cycles.size, 10e-9)}
    (folder / "a").mkdir(exist_ok=True)
    write_run(folder / "a" / CHAIN.WAVE_FILE, output, output / 50 + 0.1, currents)

    # run B: zero input, alternating 1 mV about the offset
    cycles_b = np.arange(322)
    output_b = np.where(cycles_b >= wake, OFFSET_V + 1e-3 * (-1) ** cycles_b, 0.35)
    (folder / "b").mkdir(exist_ok=True)
    write_run(folder / "b" / CHAIN.WAVE_FILE, output_b, -output_b)

    # run C: the offset, then the 20 Hz and 200 Hz tones from cycle 180
    cycles, times, _ = settling(stop_c)
    output = np.where(cycles >= wake, OFFSET_V, 0.35)
    pair = cycles >= 180
    low = 10 ** (GAIN_20HZ_DB / 20) * CHAIN.PAIR_AMPLITUDE_V
    high = low * 10 ** (DROOP_DB / 20)
    output += pair * (low * np.sin(2 * np.pi * CHAIN.LOW_TONE_HZ * times + 0.4)
                      + high * np.cos(2 * np.pi * CHAIN.HIGH_TONE_HZ * times))
    (folder / "c").mkdir(exist_ok=True)
    write_run(folder / "c" / CHAIN.WAVE_FILE, output, -output)


def test_chain_figures_from_known_runs(tmp_path):
    """Every chain figure reads its known value: power-down, settling, supply, gains, THD, droop."""
    print("measuring known chain runs in a/, b/ and c/")
    chain_case(tmp_path)
    result, figures = run_post("chain_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ipd_na"] == pytest.approx(5.0, rel=1e-4)
    assert figures["settle_cycles"] == math.ceil(SETTLE_TAU * math.log(0.2 / CHAIN.SETTLE_BAND_V))
    assert figures["idd_na"] == pytest.approx(250.0, rel=1e-4)
    assert figures["gain_50hz_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["thd_dbc"] == pytest.approx(THIRD_DBC, abs=1e-2)
    assert figures["gain_20hz_db"] == pytest.approx(GAIN_20HZ_DB, abs=1e-3)
    assert figures["droop_200hz_db"] == pytest.approx(DROOP_DB, abs=1e-3)


def test_chain_reads_signoff_folder(tmp_path):
    """Without an argument the script reads $SIGNOFF_DIR."""
    print("reading the chain runs from $SIGNOFF_DIR")
    chain_case(tmp_path)
    result, figures = run_post("chain_post.py", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert len(figures) == 7


def test_chain_unsettled_leaves_out_only_settle(tmp_path):
    """A run still 20 mV off at cycle 319 prints no settle figure, the others, and exits 0."""
    print("measuring a run A that never settles")
    chain_case(tmp_path, settled=False)
    result, figures = run_post("chain_post.py", tmp_path)
    assert result.returncode == 0
    assert "settle_cycles" not in figures
    assert "never settles" in result.stderr
    assert figures["gain_50hz_db"] == pytest.approx(20.0, abs=1e-3)
    assert len(figures) == 6


def replace_in(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "b" / "chain.txt").unlink(), "b/chain.txt: file not found"),
    (lambda folder: (folder / "c" / "chain.txt").unlink(), "c/chain.txt: file not found"),
    (lambda folder: replace_in(folder / "a" / "chain.txt", "iddd", "iddx"), "missing column 'iddd'"),
    (lambda folder: replace_in(folder / "a" / "chain.txt", "e-01", "e-0l"), "not a number"),
])
def test_chain_fails_on_missing_or_garbled_file(tmp_path, damage, message):
    """A missing file, a missing column or a garbled line exits non-zero and prints no figure."""
    print(f"damaging a chain run: expecting '{message}'")
    chain_case(tmp_path)
    damage(tmp_path)
    result, figures = run_post("chain_post.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


def test_chain_fails_on_short_run(tmp_path):
    """A run C that ends at cycle 400 cannot be sampled to cycle 449 and exits non-zero."""
    print("measuring a run C that ends at cycle 400")
    chain_case(tmp_path, stop_c=400)
    result, figures = run_post("chain_post.py", tmp_path)
    assert result.returncode != 0
    assert "samples of cycles 200 .. 449" in result.stderr


# hpstep

CPU_TICKS = 52200    # 522 s of user and system time, at 100 ticks a second


def stat_line(name="ngspice", user_ticks=CPU_TICKS - 1200, system_ticks=1200):
    """A /proc/PID/stat line with the given command name and CPU ticks in fields 14 and 15."""
    fields = ["R", "1", "1", "1", "0", "-1", "4194304", "2144", "0", "1", "0", str(user_ticks), str(system_ticks)]
    return f"4242 ({name}) " + " ".join(fields + ["0"] * 39) + "\n"


def hpstep_case(folder, corner_hz=0.159, error_v=5e-6, swapped=False, crossing=False, offset_v=12e-3):
    """Runs with and without a 100 mV step at cycle 10 whose difference decays at corner_hz, and a CPU file.

    The run without the step approaches offset_v from zero at the same rate after the reset ends at
    cycle 5, with a 0.1 mV alternation from cycle to cycle.
    """
    cycles = np.arange(270)
    rate = math.exp(-2 * math.pi * corner_hz / HPSTEP.CLOCK_HZ)
    base = offset_v * (1 - rate ** np.maximum(cycles - 5.0, 0.0)) + 1e-4 * (-1) ** cycles
    step = np.where(cycles >= 10, -0.1 * rate ** (cycles - 10.0), 0.0)
    if crossing:
        step += 0.095
    stepped = base + step + error_v * (-1) ** cycles
    first, second = (base, stepped) if swapped else (stepped, base)
    write_run(folder / "hpstep_a.txt", first, first / 50)
    write_run(folder / "hpstep_b.txt", second, second / 50)
    (folder / HPSTEP.CPU_FILE).write_text(stat_line())
    return rate


def test_hpstep_known_corner(tmp_path):
    """A 0.159 Hz decay gives fc within 0.5%, its decay per cycle, and a 5 uV sample error."""
    print("fitting a 0.159 Hz decay")
    rate = hpstep_case(tmp_path)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fc_hz"] == pytest.approx(0.159, rel=5e-3)
    assert figures["decay_per_cycle"] == pytest.approx(rate, abs=2e-6)
    assert figures["sample_error_uv"] == pytest.approx(5.0, rel=0.1)
    seconds = CPU_TICKS / os.sysconf("SC_CLK_TCK")
    assert figures["cpu_s_per_cycle"] == pytest.approx(seconds / (2 * 270), rel=1e-3)


def test_hpstep_known_offset(tmp_path):
    """A zero-step run that approaches -7 mV reads offset_mv -7 from a tenth of its time constant."""
    print("projecting run B towards -7 mV")
    hpstep_case(tmp_path, error_v=0.0, offset_v=-7e-3)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(-7.0, abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["offset_error_uv"] < 1e-3


def test_hpstep_offset_with_step_error(tmp_path):
    """A 5 uV alternation in the step run moves the decay little and the 12 mV offset by under 1%."""
    print("projecting run B with a decay fitted through a 5 uV error")
    hpstep_case(tmp_path)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(12.0, rel=1e-2)


def test_hpstep_reads_signoff_folder(tmp_path):
    """Without an argument the script reads $SIGNOFF_DIR, where signoff runs the deck."""
    print("reading the runs from $SIGNOFF_DIR")
    hpstep_case(tmp_path)
    result, figures = run_post("hpstep_post.py", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"fc_hz", "decay_per_cycle", "sample_error_uv", "offset_mv", "ripple_mv",
                            "offset_error_uv", "cpu_s_per_cycle"}


def test_hpstep_needs_a_folder():
    """With neither an argument nor $SIGNOFF_DIR the script exits non-zero."""
    print("running without a folder")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "hpstep_post.py")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""


def test_hpstep_corner_tracks_decay(tmp_path):
    """Corners of 0.1 Hz and 0.3 Hz read back, so fc is neither fixed nor off by a factor."""
    print("fitting decays of 0.1 Hz and 0.3 Hz")
    for corner in (0.1, 0.3):
        hpstep_case(tmp_path, corner_hz=corner, error_v=0.0)
        result, figures = run_post("hpstep_post.py", tmp_path)
        assert figures["fc_hz"] == pytest.approx(corner, rel=1e-4)


def test_hpstep_swapped_runs_same_corner(tmp_path):
    """Swapping the runs flips the sign of d but not the corner."""
    print("fitting swapped runs")
    hpstep_case(tmp_path, error_v=0.0, swapped=True)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fc_hz"] == pytest.approx(0.159, rel=1e-4)


def test_hpstep_refuses_crossing(tmp_path):
    """A difference that crosses zero in the window exits non-zero with no figure."""
    print("fitting a difference that crosses zero")
    hpstep_case(tmp_path, crossing=True)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode != 0
    assert "changes sign" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "hpstep_cpu.txt: file not found"),
    (lambda path: path.write_text(stat_line(name="sh")), "not the stat line of an ngspice process"),
    (lambda path: path.write_text("4242 (ngspice) R 1 1\n"), "no CPU times"),
    (lambda path: path.write_text(stat_line(user_ticks="x")), "no CPU times"),
])
def test_hpstep_fails_on_missing_or_garbled_cpu_file(tmp_path, damage, message):
    """A missing CPU file, another process's line or a short line exits non-zero with no figure."""
    print(f"damaging the CPU file: expecting '{message}'")
    hpstep_case(tmp_path)
    damage(tmp_path / HPSTEP.CPU_FILE)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures == {}


# startup

def startup_case(folder, settle=3):
    """Both rail runs: every common mode steps from its rail to 0.6 V at cycle 4 + settle, and a CPU file."""
    for rail, start in (("low", 0.0), ("high", 1.2)):
        cycles = np.arange(30)
        level = np.where(cycles < 4 + settle, start, 0.6)
        offsets = np.array([1e-9, T - 1e-9])
        time = np.concatenate(([0.0], (cycles[:, None] * T + offsets).ravel()))
        values = np.concatenate(([level[0]], np.repeat(level, 2)))
        columns = {"time": time, "sh": values, "hpf": values, "lpf": values, "common": np.full_like(time, 0.6)}
        lines = [" ".join(columns)] + [" ".join(f"{column[index]:.12e}" for column in columns.values())
                                        for index in range(time.size)]
        (folder / f"startup_{rail}.txt").write_text("\n".join(lines) + "\n")
    (folder / "startup_cpu.txt").write_text(stat_line())


def test_startup_settle_and_cpu(tmp_path):
    """Common modes that reach their final value 3 cycles after enable settle in 3 cycles."""
    print("measuring a 3-cycle start-up")
    startup_case(tmp_path)
    result, figures = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cm_settle_cycles"] == 3
    seconds = CPU_TICKS / os.sysconf("SC_CLK_TCK")
    assert figures["cpu_s_per_cycle"] == pytest.approx(seconds / 50, rel=1e-3)


@pytest.mark.parametrize("script, case, missing", [
    ("hpstep_post.py", hpstep_case, "hpstep_b.txt"),
    ("startup_post.py", startup_case, "startup_high.txt"),
    ("startup_post.py", startup_case, "startup_cpu.txt"),
])
def test_post_fails_on_missing_file(tmp_path, script, case, missing):
    """A missing run or CPU file exits non-zero naming the file, with no figure."""
    print(f"running {script} without {missing}")
    case(tmp_path)
    (tmp_path / missing).unlink()
    result, figures = run_post(script, tmp_path)
    assert result.returncode != 0
    assert f"{missing}: file not found" in result.stderr
    assert figures == {}


def test_operating_point_check_fails_on_a_transient_operating_point(tmp_path):
    """The loops bench's post fails when ngspice fell back to a transient operating point."""
    print("writing two run logs, one with ngspice's fallback")
    operating_point_check = load_script("operating_point_check")
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert operating_point_check.main(["check", str(tmp_path)]) == 0
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert operating_point_check.main(["check", str(tmp_path)]) == 1
    assert operating_point_check.main(["check", str(tmp_path / "missing")]) == 1


def test_hpstep_growing_response_gives_a_negative_corner_and_no_offset(tmp_path):
    """A response that grows by 0.04% a cycle reads a negative fc, and the offset figures stay out."""
    print("fitting a growing step response")
    hpstep_case(tmp_path, corner_hz=-0.16)
    result, figures = run_post("hpstep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["fc_hz"] == pytest.approx(-0.16, rel=5e-3)
    assert "offset_mv" not in figures
    assert "no offset" in result.stderr
