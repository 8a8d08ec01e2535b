import argparse

import numpy as np

from measure import wave


def settle_time(waves, start, band, floor=0.0):
    """Time after start of the first sample after which every column stays within band of its last value.

    A column whose last value lies below floor in magnitude never started, so the
    whole record after start is returned: a lower bound that fails any sane limit.
    """
    time = waves["time"]
    names = [name for name in waves if name != "time"]
    if not names:
        raise wave.WaveError("no watched column")
    keep = time >= start
    if not keep.any():
        raise wave.WaveError(f"no sample at or after {start:g} s")
    samples = np.array([waves[name][keep] for name in names])
    if np.any(np.abs(samples[:, -1]) < floor):
        return float(time[-1] - start)
    index = wave.settle_index_relative(samples, band)
    return float(time[keep][index] - start)


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.band")
    parser.add_argument("data")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--band", type=float, required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--floor", type=float, default=0.0, help="least final magnitude of a started column")
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    seconds = settle_time(wave.read(args.data), args.start, args.band, args.floor)
    wave.report(args.name, seconds * 1e6)


if __name__ == "__main__":
    wave.main(run)
