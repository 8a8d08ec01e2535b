import argparse

import numpy as np

from measure import wave

MINIMUM = 1024

# through this window DC spreads exactly 3 bins a side, and an off-bin tone's main lobe reaches 4
DC_BINS = 3
SIGNAL_BINS = 4
TONE_MARGIN = 1e3

HARMONICS = (2, 3)
MINIMUM_RECORDS = 20
FLOOR_PERCENTILE = 95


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


def harmonic_bins(order, position, low, last):
    """Bins of a harmonic: those within SIGNAL_BINS of it, above low and up to last, and nearer
    to it than to the other harmonic (a tie goes to the lower order)."""
    centre = int(round(order * position))
    bins = np.arange(max(centre - SIGNAL_BINS, low), min(centre + SIGNAL_BINS, last) + 1)
    owners = [min(HARMONICS, key=lambda other: (abs(k - other * position), other)) for k in bins]
    return bins[np.array(owners, dtype=int) == order]


def tone_share(count, position, bins):
    """Share of a lone tone's power, at a fractional bin position, that the given bins hold."""
    power = power_spectrum(np.cos(2 * np.pi * position * np.arange(count) / count))
    return float(np.sum(power[bins]) / np.sum(power))


def analyse(values, osr=128, fs=2e6):
    """The figures of one record, and a note for each harmonic that has none."""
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
    position = float(np.sum(signal * power[signal]) / signal_power)
    figures = {
        "sndr_db": 10 * np.log10(signal_power / noise_power),
        "signal_dbfs": 10 * np.log10(signal_power / 0.5),
        "tone_hz": position * hertz,
    }

    # Where the signal or the other harmonic takes some of a harmonic's bins, the power found is
    # scaled up by the share of a lone tone that the bins left hold, so that it reads at its level.
    notes = []
    for order in HARMONICS:
        name = f"hd{order}_dbc"
        centre = int(round(order * position))
        if centre > last:
            notes.append(f"{name} is absent: harmonic {order} at {order * position * hertz:g} Hz lies outside "
                         f"the {last * hertz:g} Hz band")
            continue
        if centre <= signal[-1]:
            notes.append(f"{name} is absent: harmonic {order} at {order * position * hertz:g} Hz lies among "
                         f"the signal's bins")
            continue
        bins = harmonic_bins(order, position, signal[-1] + 1, last)
        found = float(np.sum(power[bins])) / tone_share(values.size, order * position, bins)
        if found <= 0:
            raise wave.WaveError(f"the bins of harmonic {order} hold no power")
        figures[name] = 10 * np.log10(found / signal_power)
    return figures, notes


def measure(values, osr=128, fs=2e6):
    return analyse(values, osr, fs)[0]


def spread(records, osr=128, fs=2e6):
    """The SNDR's median and 5 and 95% points over records that differ only by chance, and the floor
    of each harmonic."""
    if len(records) < MINIMUM_RECORDS:
        raise wave.WaveError(f"{len(records)} records, fewer than {MINIMUM_RECORDS}")
    sizes = {np.size(values) for values in records}
    if len(sizes) > 1:
        raise wave.WaveError(f"the records differ in length: {', '.join(map(str, sorted(sizes)))}")
    results = [analyse(values, osr, fs)[0] for values in records]
    hertz = fs / sizes.pop()
    tones = [result["tone_hz"] for result in results]
    if max(tones) - min(tones) > hertz:
        raise wave.WaveError(f"the records' tones differ by more than a bin: {min(tones):g} to {max(tones):g} Hz")

    sndr = [result["sndr_db"] for result in results]
    figures = {
        "sndr_median_db": float(np.median(sndr)),
        "sndr_p05_db": float(np.percentile(sndr, 5)),
        "sndr_p95_db": float(np.percentile(sndr, 95)),
    }
    # The floor of a harmonic is the level that FLOOR_PERCENTILE % of the records stay under in its
    # bins. A harmonic below it can't be read from one record of this length.
    notes = []
    for order in HARMONICS:
        levels = [result[f"hd{order}_dbc"] for result in results if f"hd{order}_dbc" in result]
        if len(levels) < len(results):
            notes.append(f"hd{order}_floor_dbc is absent: harmonic {order} has no level in "
                         f"{len(results) - len(levels)} of {len(results)} records")
            continue
        figures[f"hd{order}_floor_dbc"] = float(np.percentile(levels, FLOOR_PERCENTILE))
    figures["records"] = float(len(results))
    return figures, notes


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.spectrum")
    parser.add_argument("data", nargs="+")
    parser.add_argument("--spread", action="store_true",
                        help="figures over the records given, which must differ only by chance")
    parser.add_argument("--osr", type=int, default=128)
    parser.add_argument("--fs", type=float, default=2e6)
    args = parser.parse_args(argv)
    if len(args.data) > 1 and not args.spread:
        parser.error("more than one record needs --spread")
    return args


def run(argv=None):
    args = parse(argv)
    if args.spread:
        figures, notes = spread([read(path) for path in args.data], args.osr, args.fs)
    else:
        figures, notes = analyse(read(args.data[0]), args.osr, args.fs)
    for name, value in figures.items():
        wave.report(name, value)
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    wave.main(run)
