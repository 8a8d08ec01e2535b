import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import chop, wave
from tests import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIRST_RISE = 0.25e-6
RELEASE = FIRST_RISE + 3 * synth.PERIOD + 1e-9


def cycle_of(time):
    """Cycles since the rising clock edge at which rst falls; a cycle starts 5 ns after its edge."""
    return np.floor((time - RELEASE - 4e-9) / synth.PERIOD).astype(int)


def ph1d(time):
    phase = np.mod(time - FIRST_RISE, synth.PERIOD)
    return np.where((time >= FIRST_RISE) & (phase > 5e-9) & (phase < 254e-9), synth.VDD, 0.0)


def record(path, slope=0.0, alternation=0.0, start=0.1, toggling=True, step=1e-9, cycles=24, y1=None):
    """y1 drifts by slope in every phase 2 and, where toggling, jumps by twice the alternation at each toggle,
    5 ns after each rising clock edge. ph1d falls 254 ns after each rising edge."""
    time = np.arange(0, RELEASE + cycles * synth.PERIOD, step)
    cycle = cycle_of(time)
    drifted = cycle_of(time - 350e-9)
    sign = (-1.0) ** cycle if toggling else np.ones_like(time)
    columns = {
        "time": time,
        "rst": np.where(time < RELEASE, synth.VDD, 0.0),
        "ph1d": ph1d(time),
        "y1": start + slope * np.maximum(drifted, 0) + alternation * sign if y1 is None else y1(time),
        "swap": np.where(toggling & (cycle >= 0) & (np.mod(cycle, 2) == 1), synth.VDD, 0.0),
    }
    return synth.write(path, columns)


def falls_after_release(skip, count):
    """ph1d's falls at half the supply, 254 ns after each rising edge, counted from the release."""
    first = FIRST_RISE + 3 * synth.PERIOD + 254e-9
    return first + synth.PERIOD * np.arange(skip, skip + count)


def command(*args):
    return subprocess.run([sys.executable, "-m", "measure.chop", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.strip().splitlines())}


# readings

def test_readings_take_the_falling_edge_after_the_skipped_cycles(tmp_path):
    waves = wave.read(record(tmp_path / "ramp.dat", y1=lambda time: time * 1e6))
    times, values = chop.readings(waves, 2, 5)
    expected = falls_after_release(2, 5)
    assert times == pytest.approx(expected, abs=1e-9)
    assert values == pytest.approx(expected * 1e6, abs=1e-3)


def test_readings_need_enough_falls(tmp_path):
    waves = wave.read(record(tmp_path / "short.dat", cycles=6))
    with pytest.raises(wave.WaveError):
        chop.readings(waves, 2, 10)


def test_readings_need_a_release(tmp_path):
    waves = wave.read(record(tmp_path / "held.dat"))
    waves["rst"] = np.full_like(waves["time"], synth.VDD)
    with pytest.raises(wave.WaveError):
        chop.readings(waves, 0, 4)


def test_readings_need_every_column(tmp_path):
    waves = wave.read(record(tmp_path / "drift.dat"))
    del waves["y1"]
    with pytest.raises(wave.WaveError):
        chop.readings(waves, 0, 4)


# drift

@pytest.mark.parametrize("slope", [3e-6, -3e-6])
def test_fit_returns_the_slope_under_an_alternation(slope):
    cycle = np.arange(33)
    slope_found, alternation, residual = chop.fit(0.2 + slope * cycle + 1e-3 * (-1.0) ** cycle)
    assert slope_found == pytest.approx(slope, rel=1e-6)
    assert alternation == pytest.approx(1e-3, rel=1e-6)
    assert residual < 1e-12


def test_fit_needs_five_readings():
    with pytest.raises(wave.WaveError):
        chop.fit([0.1, 0.2, 0.3, 0.4])


@pytest.mark.parametrize("slope", [0.5e-3, -0.5e-3])
def test_offset_is_the_slope_over_the_gain(tmp_path, slope):
    waves = wave.read(record(tmp_path / "drift.dat", slope=slope, toggling=False))
    found = chop.offset(waves, 4, 16, 0.25)
    assert found["offset"] == pytest.approx(4 * slope, rel=1e-6)
    assert found["alternation"] == pytest.approx(0, abs=1e-9)


def test_offset_of_a_chopped_record_leaves_the_alternation_out(tmp_path):
    waves = wave.read(record(tmp_path / "chopped.dat", slope=2e-6, alternation=1.5e-3))
    found = chop.offset(waves, 4, 16, 0.25)
    assert found["offset"] == pytest.approx(8e-6, rel=1e-4)
    assert abs(found["alternation"]) == pytest.approx(6e-3, rel=1e-6)


@pytest.mark.parametrize("cycles", [15, 2])
def test_offset_needs_an_even_count_of_cycles(tmp_path, cycles):
    waves = wave.read(record(tmp_path / "drift.dat", slope=1e-3))
    with pytest.raises(wave.WaveError):
        chop.offset(waves, 0, cycles, 0.25)


def test_suppression_takes_magnitudes_in_its_order():
    assert chop.suppression_db(-2e-3, 20e-6) == pytest.approx(40)
    assert chop.suppression_db(20e-6, -2e-3) == pytest.approx(-40)


def test_suppression_of_a_zero_offset_fails():
    with pytest.raises(wave.WaveError):
        chop.suppression_db(2e-3, 0.0)


def test_drift_command_prints_both_offsets_and_the_suppression(tmp_path):
    plain = record(tmp_path / "unchopped.dat", slope=-0.75e-3, toggling=False)
    chopped = record(tmp_path / "chopped.dat", slope=3e-6, alternation=-1.5e-3)
    done = command("drift", plain, chopped, "--skip", 4, "--cycles", 16)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["offset_unchopped_uv"] == pytest.approx(-3000, rel=1e-4)
    assert found["offset_chopped_uv"] == pytest.approx(12, rel=1e-3)
    assert found["suppression_db"] == pytest.approx(20 * np.log10(250), abs=0.01)
    assert found["swap_toggles"] == 16


def test_drift_command_sees_a_chopper_that_never_toggles(tmp_path):
    plain = record(tmp_path / "unchopped.dat", slope=0.5e-3, toggling=False)
    stuck = record(tmp_path / "stuck.dat", slope=0.5e-3, toggling=False)
    done = command("drift", plain, stuck, "--skip", 4, "--cycles", 16)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["suppression_db"] == pytest.approx(0, abs=1e-6)
    assert found["swap_toggles"] == 0


@pytest.mark.parametrize("order", ["garbled_first", "garbled_second"])
def test_drift_command_fails_on_garbled_input(tmp_path, order):
    good = record(tmp_path / "drift.dat", slope=0.5e-3)
    paths = [CASES / "garbled.dat", good] if order == "garbled_first" else [good, CASES / "garbled.dat"]
    done = command("drift", *paths, "--skip", 4, "--cycles", 16)
    assert done.returncode != 0
    assert "suppression_db" not in done.stdout


def test_drift_command_fails_on_a_missing_file(tmp_path):
    good = record(tmp_path / "drift.dat", slope=0.5e-3)
    done = command("drift", good, tmp_path / "absent.dat", "--skip", 4, "--cycles", 16)
    assert done.returncode != 0
    assert done.stdout == ""


# error after a toggle

def held_pair(tmp_path, errors):
    """An unchopped record holding 0.6 V and a chopped one off by errors[k] in cycle k of the window."""
    plain = record(tmp_path / "unchopped.dat", start=0.6, toggling=False)
    waves = wave.read(record(tmp_path / "base.dat", start=0.6))
    cycle = cycle_of(waves["time"]) - 2
    offset = np.zeros_like(waves["time"])
    for index, error in enumerate(errors):
        offset[cycle == index] = error
    waves["y1"] = waves["y1"] + offset
    chopped = synth.write(tmp_path / "chopped.dat", waves)
    return wave.read(plain), wave.read(chopped)


@pytest.mark.parametrize("errors", [[0.3e-3, -1.2e-3, 0.1e-3, 0.0], [0.0, 0.1e-3, -1.2e-3, 0.3e-3]])
def test_toggle_error_is_the_worst_cycle_in_either_order(tmp_path, errors):
    plain, chopped = held_pair(tmp_path, errors)
    level, error, step = chop.toggle_error(plain, chopped, 2, 4)
    assert level == pytest.approx(0.6)
    assert error == pytest.approx(1.2e-3 / 0.6, rel=1e-6)
    assert step == pytest.approx(1.5e-3 / 0.6, rel=1e-6)


@pytest.mark.parametrize("errors", [[0.1e-3, 0.2e-3, 0.5e-3, 0.6e-3], [0.6e-3, 0.5e-3, 0.2e-3, 0.1e-3]])
def test_toggle_step_is_the_worst_change_in_either_order(tmp_path, errors):
    plain, chopped = held_pair(tmp_path, errors)
    level, error, step = chop.toggle_error(plain, chopped, 2, 4)
    assert error == pytest.approx(0.6e-3 / 0.6, rel=1e-6)
    assert step == pytest.approx(0.3e-3 / 0.6, rel=1e-6)


def test_toggle_error_ignores_cycles_outside_the_window(tmp_path):
    plain, chopped = held_pair(tmp_path, [0.0, 0.2e-3, 0.0, 0.0, 5e-3])
    assert chop.toggle_error(plain, chopped, 2, 4)[1] == pytest.approx(0.2e-3 / 0.6, rel=1e-6)


def test_toggle_error_needs_a_toggle_every_cycle(tmp_path):
    plain = wave.read(record(tmp_path / "unchopped.dat", start=0.6, toggling=False))
    stuck = wave.read(record(tmp_path / "stuck.dat", start=0.6, toggling=False))
    with pytest.raises(wave.WaveError):
        chop.toggle_error(plain, stuck, 2, 4)


def test_toggle_command_prints_percent_of_the_held_output(tmp_path):
    held_pair(tmp_path, [0.0, 0.9e-3, 0.0, -0.3e-3])
    done = command("toggle", tmp_path / "unchopped.dat", tmp_path / "chopped.dat", "--skip", 2, "--cycles", 4)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["y1_v"] == pytest.approx(0.6)
    assert found["error_pct"] == pytest.approx(0.15, rel=1e-4)
    assert found["step_pct"] == pytest.approx(0.15, rel=1e-4)


def test_toggle_command_fails_on_garbled_input(tmp_path):
    held_pair(tmp_path, [0.0, 0.0, 0.0, 0.0])
    done = command("toggle", tmp_path / "unchopped.dat", CASES / "garbled.dat", "--skip", 2, "--cycles", 4)
    assert done.returncode != 0
    assert "error_pct" not in done.stdout
