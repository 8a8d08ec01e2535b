import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import spectrum, wave

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FS = 2e6


def tones(count, parts, sigma=0.0, seed=1):
    """Sines given as (amplitude, hertz) pairs plus white noise of standard deviation sigma."""
    time = np.arange(count) / FS
    values = np.random.default_rng(seed).normal(0.0, sigma, count) if sigma else np.zeros(count)
    for amplitude, hertz in parts:
        values += amplitude * np.sin(2 * np.pi * hertz * time + 0.3)
    return values


def modulate(x, a1=0.25, c2=0.5, b2=0.25):
    """Ideal second-order loop of the architecture, started from rest, as 0/1 bits."""
    y1 = y2 = 0.0
    bits = np.empty(len(x), dtype=int)
    for n, value in enumerate(x):
        v = 1.0 if n == 0 or y2 > 0 else -1.0
        bits[n] = v > 0
        y1, y2 = y1 + a1 * (value - v), y2 + c2 * y1 - b2 * v
    return bits


def coherent(count, cycles):
    return 0.5 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def write(path, values):
    path.write_text("".join(f"{value:.12g}\n" for value in values))
    return path


def command(path, *options):
    return subprocess.run([sys.executable, "-m", "measure.spectrum", str(path), *options], cwd=ROOT,
                          capture_output=True, text=True)


# sine in white noise

@pytest.mark.parametrize("amplitude, sigma, osr", [(0.5, 1e-2, 128), (0.05, 1e-3, 128), (0.5, 1e-2, 64)])
def test_sndr_from_known_powers(amplitude, sigma, osr):
    figures = spectrum.measure(tones(2**20, [(amplitude, 3000.0)], sigma), osr, FS)
    expected = 10 * np.log10((amplitude**2 / 2) / (sigma**2 / osr))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(amplitude), abs=0.05)
    assert figures["tone_hz"] == pytest.approx(3000.0, abs=FS / 2**20)


def test_dc_offset_is_left_out():
    values = tones(2**16, [(0.5, 3000.0)], 1e-3)
    base = spectrum.measure(values, 128, FS)
    shifted = spectrum.measure(values + 0.1, 128, FS)
    assert shifted["sndr_db"] == pytest.approx(base["sndr_db"], abs=0.01)


def test_main_lobe_of_an_off_bin_tone_is_signal():
    """The 4-term window's sidelobes alone leave an off-bin tone near 87 dB; its main lobe spans 4 bins a side."""
    figures = spectrum.measure(tones(2**16, [(0.5, 3001.234)], 1e-5), 128, FS)
    assert figures["sndr_db"] > 84


def test_fs_scales_the_tone_only():
    values = tones(2**16, [(0.5, 3000.0)], 1e-3)
    base = spectrum.measure(values, 128, FS)
    half = spectrum.measure(values, 128, FS / 2)
    assert half["sndr_db"] == pytest.approx(base["sndr_db"], abs=1e-9)
    assert half["tone_hz"] == pytest.approx(base["tone_hz"] / 2)


# band edge at fs/(2 OSR) = 7812.5 Hz

def test_tone_just_inside_the_band():
    figures = spectrum.measure(tones(2**20, [(0.5, 7700.0)], 1e-3), 128, FS)
    assert figures["tone_hz"] == pytest.approx(7700.0, abs=FS / 2**20)
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(0.125 / (1e-6 / 128)), abs=0.5)


def test_tone_just_outside_the_band_fails():
    with pytest.raises(wave.WaveError, match="outside"):
        spectrum.measure(tones(2**16, [(0.5, 7950.0)], 1e-3), 128, FS)


def test_tone_well_outside_the_band_fails():
    with pytest.raises(wave.WaveError, match="no in-band tone"):
        spectrum.measure(tones(2**16, [(0.5, 20e3)], 1e-3), 128, FS)


def test_noise_alone_fails():
    with pytest.raises(wave.WaveError, match="no in-band tone"):
        spectrum.measure(tones(2**16, [], 1e-3), 128, FS)


# two tones: the larger is the signal, the smaller counts as distortion

@pytest.mark.parametrize("large, small", [(2000.0, 5000.0), (5000.0, 2000.0)])
def test_larger_of_two_tones_is_the_signal(large, small):
    figures = spectrum.measure(tones(2**16, [(0.5, large), (0.05, small)], 1e-6), 128, FS)
    assert figures["tone_hz"] == pytest.approx(large, abs=FS / 2**16)
    assert figures["sndr_db"] == pytest.approx(20.0, abs=0.05)


# bitstreams

def test_ideal_loop_at_minus_6_dbfs(tmp_path):
    bits = modulate(coherent(2**16, 81))
    out = command(write(tmp_path / "bits.txt", bits))
    assert out.returncode == 0, out.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.stdout.splitlines())}
    assert list(figures) == ["sndr_db", "signal_dbfs", "tone_hz", "hd2_dbc", "hd3_dbc"]
    assert 80 < figures["sndr_db"] < 88
    assert figures["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert figures["tone_hz"] == pytest.approx(81 * FS / 2**16, rel=1e-4)


def test_ideal_loop_over_the_tone_deck_record():
    """4,096 cycles with five periods of the tone, as benches/tone.sp runs; few noise bins, so a wider range."""
    figures = spectrum.measure(2 * modulate(coherent(4096, 5)) - 1, 128, FS)
    assert 76 < figures["sndr_db"] < 90
    assert figures["tone_hz"] == pytest.approx(5 * FS / 4096, rel=1e-3)


def test_sign_and_inversion_keep_the_sndr(tmp_path):
    bits = modulate(coherent(2**16, 81))
    base = spectrum.measure(spectrum.read(write(tmp_path / "bits.txt", bits)))
    inverted = spectrum.measure(spectrum.read(write(tmp_path / "inverted.txt", 1 - bits)))
    swapped = spectrum.measure(spectrum.read(write(tmp_path / "swapped.txt", 1 - 2 * bits)))
    assert inverted["sndr_db"] == pytest.approx(base["sndr_db"], abs=1e-9)
    assert swapped["sndr_db"] == pytest.approx(base["sndr_db"], abs=1e-9)


def test_bits_map_to_plus_and_minus_one(tmp_path):
    bits = modulate(coherent(4096, 5))
    assert np.array_equal(spectrum.read(write(tmp_path / "bits.txt", bits)), 2.0 * bits - 1)


# harmonics, in the tone deck's record: bin 5 of 4,096 cycles, so the band ends at bin 16

def distorted(count, cycles, order, dbc, shift=0.0):
    """coherent() with harmonic order at dbc below it, delayed by shift samples."""
    time = np.arange(count) - shift
    return (0.5 * np.sin(2 * np.pi * cycles * time / count + 0.3)
            + 0.5 * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * cycles * time / count + 1.1))


@pytest.mark.parametrize("order, other", [(2, 3), (3, 2)])
@pytest.mark.parametrize("count, cycles", [(4096, 5), (2**16, 79)])
def test_harmonic_reads_at_its_level(order, other, count, cycles):
    figures = spectrum.measure(distorted(count, cycles, order, -70) + tones(count, [], 1e-6), 128, FS)
    assert figures[f"hd{order}_dbc"] == pytest.approx(-70, abs=0.2)
    assert figures[f"hd{other}_dbc"] < -100


@pytest.mark.parametrize("order, other", [(2, 3), (3, 2)])
def test_harmonic_through_the_loop(order, other):
    figures = spectrum.measure(2 * modulate(distorted(4096, 5, order, -60)) - 1, 128, FS)
    assert figures[f"hd{order}_dbc"] == pytest.approx(-60, abs=1)
    assert figures[f"hd{other}_dbc"] < -75


def test_twice_the_harmonic_reads_6_db_more():
    base = spectrum.measure(2 * modulate(distorted(4096, 5, 2, -60)) - 1, 128, FS)
    doubled = spectrum.measure(2 * modulate(distorted(4096, 5, 2, -60 + 20 * np.log10(2))) - 1, 128, FS)
    assert doubled["hd2_dbc"] - base["hd2_dbc"] == pytest.approx(6.02, abs=1)


def test_harmonic_beyond_the_band_is_absent(tmp_path):
    """At bin 6 the third harmonic falls on bin 18, past the band's last bin."""
    values = distorted(4096, 6, 3, -40) + tones(4096, [], 1e-6)
    figures, notes = spectrum.analyse(values, 128, FS)
    assert "hd3_dbc" not in figures
    assert figures["hd2_dbc"] < -100
    assert notes == ["hd3_dbc is absent: harmonic 3 at 8789.06 Hz lies outside the 7812.5 Hz band"]
    out = command(write(tmp_path / "values.txt", values))
    assert out.returncode == 0, out.stderr
    assert "hd3_dbc =" not in out.stdout
    assert "note: hd3_dbc is absent" in out.stdout


def test_harmonic_among_the_signal_bins_is_absent():
    figures, notes = spectrum.analyse(distorted(4096, 4, 2, -60) + tones(4096, [], 1e-6), 128, FS)
    assert "hd2_dbc" not in figures and "hd3_dbc" in figures
    assert "among the signal's bins" in notes[0]


# spread over records that differ by chance

def loop_records(count, cycles, records=24, order=2, dbc=-np.inf):
    """Ideal-loop records as -1 and +1, the tone of record k starting k/records of a sample late."""
    return [2 * modulate(distorted(count, cycles, order, dbc, k / records)) - 1 for k in range(records)]


def test_spread_of_the_ideal_loop():
    figures, notes = spectrum.spread(loop_records(4096, 5))
    assert notes == []
    assert list(figures) == ["sndr_median_db", "sndr_p05_db", "sndr_p95_db", "hd2_floor_dbc", "hd3_floor_dbc",
                             "records"]
    assert 76 < figures["sndr_p05_db"] < figures["sndr_median_db"] < figures["sndr_p95_db"] < 95
    assert figures["hd2_floor_dbc"] < -75 and figures["hd3_floor_dbc"] < -75
    assert figures["records"] == 24


def test_floor_follows_a_harmonic_in_every_record():
    figures, _ = spectrum.spread(loop_records(4096, 5, order=3, dbc=-60))
    assert figures["hd3_floor_dbc"] == pytest.approx(-60, abs=1)
    assert figures["hd2_floor_dbc"] < -75


def test_spread_needs_enough_records():
    with pytest.raises(wave.WaveError, match="fewer than"):
        spectrum.spread(loop_records(4096, 5, records=5))


def test_spread_refuses_records_of_other_lengths():
    records = loop_records(4096, 5)
    records[3] = records[3][:2048]
    with pytest.raises(wave.WaveError, match="length"):
        spectrum.spread(records)


def test_spread_refuses_records_of_other_tones():
    records = loop_records(4096, 5)
    records[7] = 2 * modulate(coherent(4096, 7)) - 1
    with pytest.raises(wave.WaveError, match="tones differ"):
        spectrum.spread(records)


def test_spread_command(tmp_path):
    paths = [write(tmp_path / f"bits{k}.txt", (values > 0).astype(int))
             for k, values in enumerate(loop_records(4096, 5))]
    out = command(*paths[:1], *paths[1:], "--spread")
    assert out.returncode == 0, out.stderr
    assert "hd2_floor_dbc = " in out.stdout and "records = 24" in out.stdout
    out = command(*paths)
    assert out.returncode != 0 and "--spread" in out.stderr
    out = command(*paths[:-1], CASES / "garbled_bits.txt", "--spread")
    assert out.returncode != 0 and "line 4" in out.stderr
    assert "sndr_median_db" not in out.stdout


# files that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        spectrum.read(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="fewer than"):
        spectrum.read(write(tmp_path / "empty.txt", []))


def test_short_file_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="fewer than"):
        spectrum.read(write(tmp_path / "short.txt", modulate(coherent(1000, 1))))


def test_garbled_file_fails():
    with pytest.raises(wave.WaveError, match="line 4"):
        spectrum.read(CASES / "garbled_bits.txt")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(wave.WaveError):
        spectrum.read(path)


def test_value_that_is_not_finite_fails(tmp_path):
    values = list(tones(2048, [(0.5, 3000.0)], 1e-3))
    values[100] = float("nan")
    with pytest.raises(wave.WaveError, match="finite"):
        spectrum.read(write(tmp_path / "nan.txt", values))


@pytest.mark.parametrize("name", ["absent.txt", "empty.txt", "short.txt", "garbled_bits.txt", "noise.txt"])
def test_command_fails_without_printing_figures(tmp_path, name):
    write(tmp_path / "empty.txt", [])
    write(tmp_path / "short.txt", np.ones(1000))
    write(tmp_path / "noise.txt", tones(4096, [], 1e-3))
    path = CASES / name if name == "garbled_bits.txt" else tmp_path / name
    out = command(path)
    assert out.returncode != 0
    assert "sndr_db" not in out.stdout
