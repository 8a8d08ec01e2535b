import argparse

import numpy as np

from measure import wave

MINIMUM = 1024

# through this window DC spreads exactly 3 bins a side, and an off-bin tone's main lobe reaches 4
DC_BINS = 3
SIGNAL_BINS = 4
TONE_MARGIN = 1e3


def read(path):
    """One value a line; a stream of 0 and 1 alone is taken as bits and mapped to -1 and +1."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise wave.WaveError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise wave.WaveError(f"{path}: not a text file") from None
    values = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise wave.WaveError(f"{path}: line {number} is not one number: {line.strip()!r}") from None
    values = np.array(values)
    if values.size < MINIMUM:
        raise wave.WaveError(f"{path}: {values.size} values, fewer than {MINIMUM}")
    if not np.all(np.isfinite(values)):
        raise wave.WaveError(f"{path}: a value is not finite")
    if np.all((values == 0) | (values == 1)):
        values = 2 * values - 1
    return values


def blackman_harris(count):
    angle = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)


def power_spectrum(values):
    """One-sided power per bin, scaled so that white noise of variance s sums to s over all bins."""
    window = blackman_harris(values.size)
    bins = np.fft.rfft(values * window)
    return 2 * np.abs(bins) ** 2 / (values.size * np.sum(window**2))


def measure(values, osr=128, fs=2e6):
    if osr < 1 or fs <= 0:
        raise wave.WaveError(f"OSR {osr} and fs {fs:g} must be positive")
    values = np.asarray(values, dtype=float)
    if values.size < MINIMUM:
        raise wave.WaveError(f"{values.size} values, fewer than {MINIMUM}")
    power = power_spectrum(values)
    last = int(values.size // (2 * osr))
    if last <= DC_BINS:
        raise wave.WaveError(f"the band holds {last} bins, too few at OSR {osr}")

    # the search runs past the edge so that a tone just outside the band is seen there
    top = min(last + SIGNAL_BINS, power.size - 1)
    peak = DC_BINS + 1 + int(np.argmax(power[DC_BINS + 1:top + 1]))
    hertz = fs / values.size
    signal = np.arange(max(peak - SIGNAL_BINS, 0), peak + SIGNAL_BINS + 1)
    noise = np.setdiff1d(np.arange(DC_BINS + 1, last + 1), signal)
    if noise.size == 0:
        raise wave.WaveError("no in-band bins are left for the noise")
    if power[peak] < TONE_MARGIN * np.median(power[noise]):
        raise wave.WaveError(f"no in-band tone stands {10 * np.log10(TONE_MARGIN):.0f} dB above the median noise bin")
    if peak > last:
        raise wave.WaveError(f"the largest tone near the band, at {peak * hertz:g} Hz, lies outside the "
                             f"{last * hertz:g} Hz band")

    signal_power = float(np.sum(power[signal]))
    noise_power = float(np.sum(power[noise]))
    if noise_power <= 0:
        raise wave.WaveError("the in-band noise is exactly zero")
    return {
        "sndr_db": 10 * np.log10(signal_power / noise_power),
        "signal_dbfs": 10 * np.log10(signal_power / 0.5),
        "tone_hz": float(np.sum(signal * power[signal]) / signal_power * hertz),
    }


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum")
    parser.add_argument("data")
    parser.add_argument("--osr", type=int, default=128)
    parser.add_argument("--fs", type=float, default=2e6)
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    for name, value in measure(read(args.data), args.osr, args.fs).items():
        wave.report(name, value)


if __name__ == "__main__":
    wave.main(run)
