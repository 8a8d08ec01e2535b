import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import band, dcmean, noise, settle, wake, wave
from tests import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def exponential(tmp_path, taus, start=1e-6, end=4e-6, step=1e-9, finals=None):
    time = np.arange(0, end, step)
    columns = {"time": time}
    for number, tau in enumerate(taus):
        final = 1.0 if finals is None else finals[number]
        columns[f"i{number}"] = final * np.where(time < start, 0.2, 1 - 0.8 * np.exp(-(time - start) / tau))
    return synth.write(tmp_path / "band.dat", columns)


# reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read(tmp_path / "absent.dat")


def test_garbled_file_fails():
    with pytest.raises(wave.WaveError):
        wave.read(CASES / "garbled.dat")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(wave.WaveError):
        wave.read(path)


def test_time_must_rise():
    with pytest.raises(wave.WaveError):
        wave.read(CASES / "time_backwards.dat")


def test_missing_column_fails(tmp_path):
    path = exponential(tmp_path, [100e-9])
    with pytest.raises(wave.WaveError):
        wake.events(wave.read(path))


# band: start-up settling

def test_band_known_tau(tmp_path):
    waves = wave.read(exponential(tmp_path, [100e-9]))
    expected = 100e-9 * np.log(0.8 / 0.01)
    assert band.settle_time(waves, 1e-6, 0.01) == pytest.approx(expected, abs=2e-9)


def test_band_catches_factor_of_two(tmp_path):
    short = band.settle_time(wave.read(exponential(tmp_path, [100e-9])), 1e-6, 0.01)
    long = band.settle_time(wave.read(exponential(tmp_path, [200e-9])), 1e-6, 0.01)
    assert long == pytest.approx(2 * short, rel=0.02)


@pytest.mark.parametrize("taus", [[50e-9, 150e-9], [150e-9, 50e-9]])
def test_band_takes_the_slowest_in_either_order(tmp_path, taus):
    waves = wave.read(exponential(tmp_path, taus, finals=[1e-5, 5e-6]))
    assert band.settle_time(waves, 1e-6, 0.01) == pytest.approx(150e-9 * np.log(80), abs=2e-9)


def test_band_dead_column_reads_the_whole_record(tmp_path):
    waves = wave.read(exponential(tmp_path, [100e-9], finals=[1e-9]))
    assert band.settle_time(waves, 1e-6, 0.01, floor=1e-6) == pytest.approx(3e-6, abs=2e-9)
    assert band.settle_time(waves, 1e-6, 0.01) == pytest.approx(100e-9 * np.log(80), abs=2e-9)


def test_band_unsettled_fails(tmp_path):
    waves = wave.read(exponential(tmp_path, [2e-6], end=2e-6))
    waves["i0"][-1] *= 1.5
    with pytest.raises(wave.WaveError):
        band.settle_time(waves, 1e-6, 0.01)


def test_band_command_prints_microseconds(tmp_path):
    path = exponential(tmp_path, [100e-9])
    out = subprocess.run([sys.executable, "-m", "measure.band", str(path), "--start", "1e-6", "--band", "0.01",
                          "--name", "settle_us"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    name, value = out.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(100e-9 * np.log(80) * 1e6, abs=0.002)


def test_band_command_fails_on_garbled_input():
    done = subprocess.run([sys.executable, "-m", "measure.band", str(CASES / "garbled.dat"), "--start", "0",
                           "--band", "0.01", "--name", "settle_us"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_us" not in done.stdout


# wake-up

def wake_record(tmp_path, last_outside, order=("ib1", "cm1")):
    """pd falls at 0; clock rises every 0.5 us from 0.29 us, so samples (0.2 us later) fall at 0.49, 0.99, 1.49, 1.99 ..."""
    time = np.arange(0, 12e-6, 5e-9)
    clk = synth.clock(time, 0.29e-6)
    late = np.where(time < last_outside + 0.1e-6, 1.05, 1.0)
    early = np.where(time < 0.6e-6, 0.9, 1.0)
    values = {"ib1": 10e-6 * late, "cm1": 0.8 * early}
    columns = {"time": time, "pd": np.where(time < 0, 1.8, 0.0), "clk": clk}
    columns["pd"][0] = 1.8
    for name in order:
        columns[name] = values[name]
    path = synth.write(tmp_path / "wake.dat", columns)
    waves = wave.read(path)
    start = wake.events(waves)[0]
    when, samples = wake.sample(waves, list(order), start, 10e-6, 200e-9)
    return wake.wake_time(when, samples, start, 0.01) + start


@pytest.mark.parametrize("order", [("ib1", "cm1"), ("cm1", "ib1")])
def test_wake_last_outside_at_1p99_gives_2p49(tmp_path, order):
    assert wake_record(tmp_path, 1.99e-6, order) == pytest.approx(2.49e-6, abs=10e-9)


def test_wake_moves_with_the_late_value(tmp_path):
    assert wake_record(tmp_path, 0.99e-6) == pytest.approx(1.49e-6, abs=10e-9)


def test_wake_command_reports_the_worse_event(tmp_path):
    time = np.arange(0, 24e-6, 5e-9)
    pd = np.where((time < 0.5e-6) | ((time > 11e-6) & (time < 12.6e-6)), 1.8, 0.0)
    clk = synth.clock(time, 0.29e-6)
    ib1 = np.where((time < 1.5e-6) | ((time > 11e-6) & (time < 15.5e-6)), 2e-6, 10e-6)
    path = synth.write(tmp_path / "wake.dat", {"time": time, "pd": pd, "clk": clk, "ib1": ib1})
    out = subprocess.run([sys.executable, "-m", "measure.wake", str(path), "--watch", "ib1"], cwd=ROOT,
                         capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["wake1_us"]) == pytest.approx(1.99 - 0.5, abs=0.01)
    assert float(figures["wake2_us"]) == pytest.approx(15.99 - 12.6, abs=0.01)
    assert float(figures["wake_us"]) == pytest.approx(15.99 - 12.6, abs=0.01)


def unsettled_record(tmp_path):
    """pd falls at 0.5 us; ib1 steps by 5% at 3.2 us, between the last two samples (2.99 and 3.49 us)."""
    time = np.arange(0, 3.8e-6, 5e-9)
    pd = np.where(time < 0.5e-6, 1.8, 0.0)
    clk = synth.clock(time, 0.29e-6)
    ib1 = np.where(time < 3.2e-6, 10e-6, 10.5e-6)
    return synth.write(tmp_path / "wake.dat", {"time": time, "pd": pd, "clk": clk, "ib1": ib1})


def test_wake_command_fails_on_an_unsettled_record(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.wake", str(unsettled_record(tmp_path)), "--watch", "ib1",
                           "--steady", "3e-6"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "wake_us" not in done.stdout
    assert "still outside its band" in done.stderr


def test_wake_command_gives_an_unsettled_record_the_time_asked(tmp_path):
    out = subprocess.run([sys.executable, "-m", "measure.wake", str(unsettled_record(tmp_path)), "--watch", "ib1",
                          "--steady", "3e-6", "--unsettled", "3.8e-6"], cwd=ROOT, capture_output=True, text=True,
                         check=True).stdout
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["unsettled1"]) == 1.0
    assert float(figures["wake_us"]) == pytest.approx(3.8)


def test_wake_option_leaves_a_settled_record_alone(tmp_path):
    time = np.arange(0, 6e-6, 5e-9)
    pd = np.where(time < 0.5e-6, 1.8, 0.0)
    ib1 = np.where(time < 1.5e-6, 2e-6, 10e-6)
    path = synth.write(tmp_path / "wake.dat", {"time": time, "pd": pd, "clk": synth.clock(time, 0.29e-6), "ib1": ib1})
    out = subprocess.run([sys.executable, "-m", "measure.wake", str(path), "--watch", "ib1", "--steady", "5e-6",
                          "--unsettled", "3.8e-6"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert "unsettled1" not in figures
    assert float(figures["wake_us"]) == pytest.approx(1.99 - 0.5, abs=0.01)


# step settling

def step_record(tmp_path, tau, sign=1.0, invert=False, kick=0.0):
    time = np.arange(0, 1e-6, 0.2e-9)
    ph2 = np.where(time >= 100e-9, 1.8, 0.0)
    if invert:
        ph2 = 1.8 - ph2
    rising = np.clip((time - 99e-9) / 2e-9, 0, 1)
    y1 = -0.3 + sign * 0.34 * np.where(time < 100e-9, 0.0, 1 - np.exp(-(time - 100e-9) / tau))
    y1 += kick * rising * np.exp(-np.maximum(time - 101e-9, 0) / 3e-9)
    return wave.read(synth.write(tmp_path / "step.dat", {"time": time, "ph2": ph2, "y1": y1}))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_known_tau_either_sign(tmp_path, sign):
    seconds, step = settle.settle_time(step_record(tmp_path, 20e-9, sign), "y1", "ph2", 1e-3)
    assert seconds == pytest.approx(20e-9 * np.log(1000), abs=0.5e-9)
    assert step == pytest.approx(sign * 0.34, rel=1e-3)


def test_settle_step_ignores_the_edge_kick(tmp_path):
    seconds, step = settle.settle_time(step_record(tmp_path, 20e-9, kick=0.18), "y1", "ph2", 1e-3)
    assert step == pytest.approx(0.34, rel=1e-3)
    assert seconds == pytest.approx(20e-9 * np.log(1000), abs=1e-9)


def test_settle_catches_factor_of_two(tmp_path):
    fast, _ = settle.settle_time(step_record(tmp_path, 20e-9), "y1", "ph2", 1e-3)
    slow, _ = settle.settle_time(step_record(tmp_path, 40e-9), "y1", "ph2", 1e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settle_starts_after_the_given_time(tmp_path):
    with pytest.raises(wave.WaveError):
        settle.settle_time(step_record(tmp_path, 20e-9), "y1", "ph2", 1e-3, after=200e-9)


def test_settle_swapped_edge_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        settle.settle_time(step_record(tmp_path, 20e-9, invert=True), "y1", "ph2", 1e-3)


# dc bitstream mean

@pytest.mark.parametrize("x", [-0.45, 0.05, 0.55])
def test_dc_mean_of_ideal_loop(tmp_path, x):
    figures = dcmean.measure(wave.read(synth.modulator(tmp_path / "dc.dat", x)), 256)
    assert figures["transfer_error_pct"] < 1.6
    assert figures["corrected_error_pct"] < 1e-6
    assert figures["ones"] == int(figures["ones"])
    assert (2 * figures["ones"] - 256) / 256 == figures["mean_fs"]
    assert figures["y1_start_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["wake_cycles"] == 2
    assert figures["input_fs"] == pytest.approx(x)
    assert figures["decision_errors"] == 0


def test_dc_mean_sign(tmp_path):
    figures = dcmean.measure(wave.read(synth.modulator(tmp_path / "dc.dat", 0.55, dout_sign=-1.0)), 256)
    assert figures["transfer_error_pct"] > 100


def test_dc_window_follows_rst(tmp_path):
    figures = dcmean.measure(wave.read(synth.modulator(tmp_path / "dc.dat", 0.3, waited=3)), 256)
    assert figures["wake_cycles"] == 3
    assert figures["corrected_error_pct"] < 1e-6


def test_dc_short_record_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        dcmean.measure(wave.read(synth.modulator(tmp_path / "dc.dat", 0.3, cycles=200, extra=0)), 256)


def test_dc_corrected_mean_catches_a1_factor_of_two(tmp_path, monkeypatch):
    waves = wave.read(synth.modulator(tmp_path / "dc.dat", 0.3))
    monkeypatch.setattr(dcmean, "A1", 0.5)
    assert dcmean.measure(waves, 256)["corrected_error_pct"] > 0.05


# decisions against the sign of y2

def test_dc_counts_flipped_decisions(tmp_path):
    _, y2, _ = synth.loop(0.3, 256)
    flips = [n for n in range(1, 256) if abs(y2[n]) * 0.9 > 0.02][:3]
    figures = dcmean.measure(wave.read(synth.modulator(tmp_path / "dc.dat", 0.3, flips=flips)), 256)
    assert figures["decision_errors"] == 3
    assert figures["decision_worst_mv"] == pytest.approx(max(abs(y2[flips])) * 900, rel=1e-3)


def test_dc_flip_below_the_offset_band_is_not_counted(tmp_path):
    _, y2, _ = synth.loop(0.3, 256)
    small = [n for n in range(1, 256) if 0 < abs(y2[n]) * 0.9 < 0.01]
    assert small
    figures = dcmean.measure(wave.read(synth.modulator(tmp_path / "dc.dat", 0.3, flips=small[:1])), 256)
    assert figures["decision_errors"] == 0


def test_dc_inverted_y2_makes_every_large_decision_wrong(tmp_path):
    waves = wave.read(synth.modulator(tmp_path / "dc.dat", 0.05))
    waves["y2"] = -waves["y2"]
    _, y2, _ = synth.loop(0.05, 256)
    large = int(np.sum(np.abs(y2[:256]) * 0.9 > 0.01))
    assert dcmean.measure(waves, 256)["decision_errors"] == large


def test_dc_without_y2_fails(tmp_path):
    waves = wave.read(synth.modulator(tmp_path / "dc.dat", 0.05))
    del waves["y2"]
    with pytest.raises(wave.WaveError):
        dcmean.measure(waves, 256)


def test_dc_unclocked_comparator_fails(tmp_path):
    waves = wave.read(synth.modulator(tmp_path / "dc.dat", 0.05))
    waves["clkc"] = np.zeros_like(waves["clkc"])
    with pytest.raises(wave.WaveError):
        dcmean.measure(waves, 256)


# 1/f part of an integrated noise summary

def noise_summary(tmp_path, parts, extra="", name="summary.txt"):
    """parts maps a device to its (1/f, thermal) rms parts; the device total is their root sum square."""
    lines = []
    total = 0.0
    for device, (flicker_part, thermal_part) in parts.items():
        device_total = np.hypot(flicker_part, thermal_part)
        total += device_total**2
        if device.startswith("r"):
            lines += [f"onoise_total_{device} = {device_total:.10e}", f"onoise_total_{device}_1overf = {flicker_part:.10e}",
                      f"onoise_total_{device}_thermal = {thermal_part:.10e}"]
        else:
            lines += [f"onoise_total.m.{device} = {device_total:.10e}", f"onoise_total.m.{device}.1overf = {flicker_part:.10e}",
                      f"onoise_total.m.{device}.id = {thermal_part:.10e}"]
    path = tmp_path / name
    path.write_text(f"inoise_total = 1.0e+03\nonoise_total = {np.sqrt(total):.10e}\n" + "\n".join(lines) + "\n" + extra)
    return path


def test_noise_flicker_known_parts(tmp_path):
    path = noise_summary(tmp_path, {"xsink": (3e-6, 1e-6), "xpair": (4e-6, 2e-6), "rbias": (0.0, 5e-7)})
    assert noise.flicker(noise.contributions(path)) == pytest.approx(5e-6, rel=1e-6)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_noise_flicker_adds_power_in_either_order(tmp_path, order):
    parts = {"xa": (6e-6, 0.0), "xb": (8e-6, 1e-6)}
    path = noise_summary(tmp_path, {name: parts[name] for name in order})
    assert noise.flicker(noise.contributions(path)) == pytest.approx(10e-6, rel=1e-6)


def test_noise_command_prints_microvolts(tmp_path):
    path = noise_summary(tmp_path, {"xsink": (3e-6, 1e-6), "xpair": (4e-6, 2e-6)})
    out = subprocess.run([sys.executable, "-m", "measure.noise", str(path)], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout
    assert out.strip() == "flicker_uv = 5"


def test_noise_summary_without_total_fails(tmp_path):
    path = noise_summary(tmp_path, {"xsink": (3e-6, 1e-6)})
    path.write_text(path.read_text().replace("onoise_total = ", "onoise_sum = "))
    with pytest.raises(wave.WaveError):
        noise.contributions(path)


def test_noise_device_without_its_total_fails(tmp_path):
    path = noise_summary(tmp_path, {"xsink": (3e-6, 1e-6), "xpair": (4e-6, 2e-6)})
    lines = [line for line in path.read_text().splitlines() if not line.startswith("onoise_total.m.xpair =")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveError):
        noise.flicker(noise.contributions(path))


def test_noise_total_off_by_two_fails(tmp_path):
    path = noise_summary(tmp_path, {"xsink": (3e-6, 1e-6)})
    values = noise.contributions(path)
    values["onoise_total"] *= 2
    with pytest.raises(wave.WaveError):
        noise.flicker(values)


def test_noise_missing_or_garbled_summary_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        noise.contributions(tmp_path / "absent.txt")
    with pytest.raises(wave.WaveError):
        noise.contributions(CASES / "garbled.dat")
    done = subprocess.run([sys.executable, "-m", "measure.noise", str(CASES / "garbled.dat")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "flicker_uv" not in done.stdout


# one instance's 1/f part, and the chopped in-band estimate

OTA1 = {"xota1.xin1.msky130_fd_pr__pfet_01v8_lvt": (3e-6, 2e-6), "r.xota1.xdegp.rbody": (0.0, 1e-6),
        "xota1.xsinkp.msky130_fd_pr__nfet_01v8": (4e-6, 1e-6)}
OTHERS = {"xota10.xin1.msky130_fd_pr__pfet_01v8_lvt": (7e-6, 1e-6), "xota2.xin1.msky130_fd_pr__pfet_01v8_lvt": (6e-6, 0.0),
          "rxota1": (0.0, 1e-6), "xota1": (2e-6, 0.0)}


@pytest.mark.parametrize("first", [OTA1, OTHERS])
def test_noise_flicker_of_one_instance(tmp_path, first):
    second = OTHERS if first is OTA1 else OTA1
    values = noise.contributions(noise_summary(tmp_path, {**first, **second}))
    assert noise.flicker(values, "xota1") == pytest.approx(5e-6, rel=1e-6)
    assert noise.flicker(values, "xota1.xsinkp") == pytest.approx(4e-6, rel=1e-6)
    assert noise.flicker(values) == pytest.approx(np.sqrt(25 + 49 + 36 + 4) * 1e-6, rel=1e-6)


def test_noise_flicker_of_an_absent_instance_fails(tmp_path):
    values = noise.contributions(noise_summary(tmp_path, {**OTA1, **OTHERS}))
    with pytest.raises(wave.WaveError):
        noise.flicker(values, "xota3")


def chopped_case(tmp_path, inband_ota=(7.2e-6, 9.6e-6), band_ota=(1.8e-6, 2.4e-6), totals=None):
    """Summaries whose xota1 1/f parts are 12 uV in the band and 3 uV below fs/2, and totals of 20 and 5 uV."""
    inband = {"xota1.xin1.m": (inband_ota[0], 1e-6), "xota1.xsinkp.m": (inband_ota[1], 0.0), "xota2.xin1.m": (4e-6, 2e-6)}
    band = {"xota1.xin1.m": (band_ota[0], 30e-6), "xota1.xsinkp.m": (band_ota[1], 0.0), "xota2.xin1.m": (1e-6, 9e-6)}
    inband_path = noise_summary(tmp_path, inband)
    band_path = noise_summary(tmp_path, band, name="fs2.txt")
    direct = np.sqrt(sum(a**2 + b**2 for a, b in inband.values()))
    if totals is None:
        totals = f"stage1 = {(20e-6)**2:.10e}\nstage2 = {(5e-6)**2:.10e}\ndirect1_uv = {direct * 1e6:.10e}\n"
    totals_path = tmp_path / "totals.txt"
    totals_path.write_text(totals)
    return inband_path, band_path, totals_path


def test_noise_chopped_known_answer(tmp_path):
    inband, band, totals = chopped_case(tmp_path)
    total, removed, added = noise.chopped(noise.contributions(inband), noise.contributions(band),
                                          noise.read_values(totals), "xota1")
    assert removed == pytest.approx(12e-6, rel=1e-6)
    assert added == pytest.approx(3e-6, rel=1e-6)
    assert total == pytest.approx(np.sqrt(400 - 144 + 9 + 25) * 1e-6, rel=1e-6)


def test_noise_command_prints_chopped_figures(tmp_path):
    inband, band, totals = chopped_case(tmp_path)
    out = subprocess.run([sys.executable, "-m", "measure.noise", str(inband), "--chopped", "xota1", "--band", str(band),
                          "--totals", str(totals)], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert set(figures) == {"flicker_uv", "flicker1_ota_uv", "flicker_fs2_uv", "inband_chopped_uv"}
    assert float(figures["flicker_uv"]) == pytest.approx(np.sqrt(144 + 16), rel=1e-5)
    assert float(figures["flicker1_ota_uv"]) == pytest.approx(12, rel=1e-5)
    assert float(figures["flicker_fs2_uv"]) == pytest.approx(3, rel=1e-5)
    assert float(figures["inband_chopped_uv"]) == pytest.approx(np.sqrt(290), rel=1e-5)


def test_noise_chopped_instance_larger_than_its_stage_fails(tmp_path):
    inband, band, totals = chopped_case(tmp_path, inband_ota=(15e-6, 20e-6))
    with pytest.raises(wave.WaveError):
        noise.chopped(noise.contributions(inband), noise.contributions(band), noise.read_values(totals), "xota1")


@pytest.mark.parametrize("fault", ["no stage2", "another run", "not a number", "garbled"])
def test_noise_chopped_bad_totals_fail(tmp_path, fault):
    inband, band, totals = chopped_case(tmp_path)
    direct = noise.contributions(inband)["onoise_total"] * 1e6
    lines = {"no stage2": ["stage1 = 4e-10", f"direct1_uv = {direct:.10e}"],
             "another run": ["stage1 = 4e-10", "stage2 = 2.5e-11", f"direct1_uv = {direct * 1.01:.10e}"],
             "not a number": ["stage1 = 4e-10", "stage2 = nan", f"direct1_uv = {direct:.10e}"],
             "garbled": ["stage1 = 4e-10", "stage2 = 2.5e-11", f"direct1_uv {direct:.10e}"]}[fault]
    totals.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveError):
        noise.chopped(noise.contributions(inband), noise.contributions(band), noise.read_values(totals), "xota1")


def test_noise_command_chopped_with_a_missing_file_fails(tmp_path):
    inband, band, totals = chopped_case(tmp_path)
    for arguments in (["--chopped", "xota1", "--band", str(tmp_path / "absent.txt"), "--totals", str(totals)],
                      ["--chopped", "xota1", "--band", str(CASES / "garbled.dat"), "--totals", str(totals)],
                      ["--chopped", "xota1", "--totals", str(totals)],
                      ["--chopped", "xota3", "--band", str(band), "--totals", str(totals)]):
        done = subprocess.run([sys.executable, "-m", "measure.noise", str(inband), *arguments], cwd=ROOT,
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "_uv" not in done.stdout
