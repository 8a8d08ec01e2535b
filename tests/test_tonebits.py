import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum, tonebits, wave
from tests import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def sine_loop(periods):
    """synth.loop with a 0.5 amplitude sine of the given periods over the record in place of the dc input."""
    def loop(x, cycles, a1=0.25, c2=0.5, b2=0.25):
        drive = 0.5 * np.sin(2 * np.pi * periods * np.arange(cycles) / cycles)
        y1 = np.zeros(cycles + 1)
        y2 = np.zeros(cycles + 1)
        v = np.zeros(cycles)
        for n in range(cycles):
            v[n] = 1.0 if n == 0 or y2[n] > 0 else -1.0
            y1[n + 1] = y1[n] + a1 * (drive[n] - v[n])
            y2[n + 1] = y2[n] + c2 * y1[n] - b2 * v[n]
        return y1, y2, v
    return loop


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.tonebits", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("x", [-0.45, 0.3])
def test_bits_follow_the_loop(tmp_path, x):
    bits, figures = tonebits.measure(wave.read(synth.modulator(tmp_path / "tone.dat", x)), 256)
    _, _, v = synth.loop(x, 256)
    assert np.array_equal(bits, (v > 0).astype(int))
    assert figures == {"cycles": 256, "decision_errors": 0, "decision_worst_mv": 0}


def test_window_follows_rst(tmp_path):
    bits, _ = tonebits.measure(wave.read(synth.modulator(tmp_path / "tone.dat", 0.3, waited=3)), 256)
    assert np.array_equal(bits, (synth.loop(0.3, 256)[2] > 0).astype(int))


def test_inverted_dout_inverts_the_bits(tmp_path):
    bits, _ = tonebits.measure(wave.read(synth.modulator(tmp_path / "tone.dat", 0.3, dout_sign=-1.0)), 256)
    assert np.array_equal(bits, (synth.loop(0.3, 256)[2] < 0).astype(int))


def test_flipped_decisions_are_counted_and_kept(tmp_path):
    _, y2, v = synth.loop(0.3, 256)
    flips = [n for n in range(1, 256) if abs(y2[n]) * 0.9 > 0.02][:3]
    bits, figures = tonebits.measure(wave.read(synth.modulator(tmp_path / "tone.dat", 0.3, flips=flips)), 256)
    v[flips] *= -1
    assert np.array_equal(bits, (v > 0).astype(int))
    assert figures["decision_errors"] == 3
    assert figures["decision_worst_mv"] == pytest.approx(max(abs(y2[flips])) * 900, rel=1e-3)


def test_short_record_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        tonebits.measure(wave.read(synth.modulator(tmp_path / "tone.dat", 0.3, cycles=200, extra=0)), 256)


def test_missing_dout_fails(tmp_path):
    waves = wave.read(synth.modulator(tmp_path / "tone.dat", 0.3))
    del waves["dout"]
    with pytest.raises(wave.WaveError):
        tonebits.measure(waves, 256)


def test_command_writes_bits_beside_the_data(tmp_path):
    path = synth.modulator(tmp_path / "tone.dat", 0.3)
    out = command(path, "--cycles", 256)
    assert out.returncode == 0, out.stderr
    assert out.stdout.splitlines() == ["cycles = 256", "decision_errors = 0", "decision_worst_mv = 0"]
    written = (tmp_path / "tone.bits").read_text().split("\n")
    assert written[-1] == ""
    assert [int(bit) for bit in written[:-1]] == list((synth.loop(0.3, 256)[2] > 0).astype(int))


def test_command_fails_on_garbled_input(tmp_path):
    out = command(CASES / "garbled.dat", "--bits", tmp_path / "tone.bits")
    assert out.returncode != 0
    assert out.stdout == ""
    assert not (tmp_path / "tone.bits").exists()


def test_tone_record_reaches_the_spectrum(tmp_path, monkeypatch):
    monkeypatch.setattr(synth, "loop", sine_loop(5))
    path = synth.modulator(tmp_path / "tone.dat", 0.0, cycles=1024)
    out = command(path, "--cycles", 1024, "--bits", tmp_path / "bits.txt")
    assert out.returncode == 0, out.stderr
    values = spectrum.read(tmp_path / "bits.txt")
    assert np.array_equal(values, sine_loop(5)(0.0, 1024)[2])
    figures = spectrum.measure(values, osr=16)
    assert figures["tone_hz"] == pytest.approx(5 * 2e6 / 1024, rel=1e-3)
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.2)
