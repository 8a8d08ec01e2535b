import argparse

import numpy as np

from measure import wave

PERIOD = 500e-9
A1 = 0.25
VREF = 0.9


def window(waves, cycles):
    """Rising clk edges of the counted cycles: the first is the edge at which rst falls after the last pd fall."""
    time = waves["time"]
    pd = wave.column(waves, "pd")
    rst = wave.column(waves, "rst")
    clk = wave.column(waves, "clk")
    falls = wave.crossings(time, pd, 0.5 * pd.max(), rising=False)
    if falls.size == 0:
        raise wave.WaveError("pd never falls")
    woke = falls[-1]
    releases = wave.crossings(time, rst, 0.5 * rst.max(), rising=False)
    releases = releases[releases > woke]
    if releases.size == 0:
        raise wave.WaveError("rst is never released")
    edges = wave.crossings(time, clk, 0.5 * clk.max(), rising=True)
    first = np.argmin(np.abs(edges - releases[0]))
    if abs(edges[first] - releases[0]) > 0.2 * PERIOD:
        raise wave.WaveError("rst is not released at a rising clk edge")
    counted = edges[first:first + cycles + 1]
    if counted.size < cycles + 1:
        raise wave.WaveError(f"fewer than {cycles} whole cycles after rst is released")
    waited = int(np.sum((edges > woke) & (edges < edges[first])))
    return waited, counted


def bits(waves, edges):
    """The decision of each cycle, read in the middle of its phase 2, as +1 or -1."""
    time = waves["time"]
    dout = wave.column(waves, "dout")
    high = dout.max()
    levels = np.array([wave.at(time, dout, t + 0.75 * PERIOD) for t in edges])
    if np.any(np.abs(levels - 0.5 * high) < 0.3 * high):
        raise wave.WaveError("dout is not at a logic level where it is read")
    return np.where(levels > 0.5 * high, 1.0, -1.0)


def decision_errors(waves, edges, decisions, threshold=10e-3, before=1e-9):
    """Decisions that differ from the sign of y2 held just before the comparator's clock edge, where |y2| exceeds threshold."""
    time = waves["time"]
    y2 = wave.column(waves, "y2")
    clkc = wave.column(waves, "clkc")
    rises = wave.crossings(time, clkc, 0.5 * clkc.max(), rising=True)
    errors = 0
    worst = 0.0
    for edge, decision in zip(edges, decisions):
        fired = rises[(rises > edge) & (rises < edge + 0.25 * PERIOD)]
        if fired.size == 0:
            raise wave.WaveError(f"the comparator is not clocked after the edge at {edge:g} s")
        held = wave.at(time, y2, fired[0] - before)
        if abs(held) > threshold and np.sign(held) != decision:
            errors += 1
            worst = max(worst, abs(held))
    return errors, worst


def measure(waves, cycles):
    time = waves["time"]
    waited, edges = window(waves, cycles)
    decisions = bits(waves, edges[:-1])
    errors, worst = decision_errors(waves, edges[:-1], decisions)
    y1 = wave.column(waves, "y1")
    y1_start = wave.at(time, y1, edges[0] + 0.3 * PERIOD)
    y1_end = wave.at(time, y1, edges[-1] + 0.3 * PERIOD)
    xin = wave.column(waves, "xin")
    keep = (time >= edges[0]) & (time <= edges[-1])
    applied = float(np.mean(xin[keep]))
    mean = float(np.mean(decisions))
    corrected = mean + (y1_end - y1_start) / (A1 * VREF * cycles)
    return {
        "input_fs": applied,
        "mean_fs": mean,
        "ones": float(np.count_nonzero(decisions > 0)),
        "transfer_error_pct": abs(mean - applied) * 100,
        "corrected_mean_fs": corrected,
        "corrected_error_pct": abs(corrected - applied) * 100,
        "y1_start_mv": y1_start * 1e3,
        "wake_cycles": float(waited),
        "decision_errors": float(errors),
        "decision_worst_mv": worst * 1e3,
    }


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.dcmean")
    parser.add_argument("data", nargs="?", default="dc.dat")
    parser.add_argument("--cycles", type=int, default=256)
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    for name, value in measure(wave.read(args.data), args.cycles).items():
        wave.report(name, value)


if __name__ == "__main__":
    wave.main(run)
