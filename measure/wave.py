import math
import sys

import numpy as np


class WaveError(Exception):
    pass


class Unsettled(WaveError):
    """A watched value is still outside its band at the end of the record."""


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise WaveError(f"no column {name!r}; have {', '.join(waves)}")
    return waves[name]


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise WaveError(f"sample at {when:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, value))


def settle_index(samples, reference, band):
    """Index of the first sample after which every row stays within its band of its reference.

    samples has one row per watched value and one column per sample; band holds each
    row's allowed deviation.
    """
    outside = np.abs(samples - reference[:, None]) > band[:, None]
    late = np.nonzero(outside.any(axis=0))[0]
    if late.size == 0:
        return 0
    if late[-1] >= samples.shape[1] - 2:
        raise Unsettled("a watched value is still outside its band at the end of the record")
    return int(late[-1]) + 1


def settle_index_relative(samples, share):
    """settle_index with each row's band a share of its last sample."""
    last = samples[:, -1]
    if np.any(last == 0):
        raise WaveError("a watched value ends at zero, so a relative band has no meaning")
    return settle_index(samples, last, share * np.abs(last))


def report(name, value):
    if not math.isfinite(value):
        raise WaveError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(run):
    try:
        run()
    except WaveError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
