import argparse

import numpy as np

from measure import wave


def events(waves):
    """Times at which pd falls."""
    pd = wave.column(waves, "pd")
    falls = wave.crossings(waves["time"], pd, 0.5 * pd.max(), rising=False)
    if falls.size == 0:
        raise wave.WaveError("pd never falls")
    return falls


def sample(waves, names, start, steady_after, offset):
    """Each named value once per clock cycle, offset after each rising clk edge, up to steady_after."""
    time = waves["time"]
    clk = wave.column(waves, "clk")
    edges = wave.crossings(time, clk, 0.5 * clk.max(), rising=True) + offset
    when = edges[(edges > start) & (edges <= start + steady_after)]
    if when.size < 4:
        raise wave.WaveError(f"fewer than four clock cycles after pd falls at {start:g} s")
    values = np.array([[wave.at(time, wave.column(waves, name), t) for t in when] for name in names])
    return when, values


def wake_time(when, values, start, band):
    """Time from start of the first sample after which every row stays within band (a share) of its last sample."""
    index = wave.settle_index_relative(values, band)
    return float(when[index] - start)


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake")
    parser.add_argument("data")
    parser.add_argument("--watch", required=True, help="comma-separated columns that must settle")
    parser.add_argument("--show", default="", help="comma-separated columns printed at steady state")
    parser.add_argument("--steady", type=float, default=10e-6)
    parser.add_argument("--offset", type=float, default=200e-9)
    parser.add_argument("--band", type=float, default=0.01)
    parser.add_argument("--unsettled", type=float, default=None,
                        help="seconds after pd falls given as the wake-up time of a record that ends unsettled "
                             "(default: such a record fails)")
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    waves = wave.read(args.data)
    watched = [name for name in args.watch.split(",") if name]
    names = watched + [name for name in args.show.split(",") if name]
    worst = 0.0
    for number, start in enumerate(events(waves), 1):
        when, values = sample(waves, names, start, args.steady, args.offset)
        try:
            seconds = wake_time(when, values[: len(watched)], start, args.band)
        except wave.Unsettled:
            if args.unsettled is None:
                raise
            seconds = args.unsettled
            wave.report(f"unsettled{number}", 1.0)
        wave.report(f"wake{number}_us", seconds * 1e6)
        for name, value in zip(names, values[:, -1]):
            wave.report(f"steady{number}_{name}", value)
        worst = max(worst, seconds)
    wave.report("wake_us", worst * 1e6)


if __name__ == "__main__":
    wave.main(run)
