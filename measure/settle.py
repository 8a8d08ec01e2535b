import argparse

import numpy as np

from measure import wave


def settle_time(waves, output, phase, accuracy, after=0.0, before=10e-9):
    """Time from the first rise of phase after a given time until output stays within accuracy (a share of the step) of its last value.

    The step starts from the output held before, ahead of the phase edge, because the edge's
    own feedthrough kick is already under way at its 50% point.
    """
    time = waves["time"]
    y = wave.column(waves, output)
    gate = wave.column(waves, phase)
    rises = wave.crossings(time, gate, 0.5 * gate.max(), rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise wave.WaveError(f"{phase} never rises after {after:g} s")
    start = rises[0]
    initial = wave.at(time, y, start - before)
    final = y[-1]
    step = abs(final - initial)
    if step == 0:
        raise wave.WaveError("the output makes no step")
    keep = time >= start
    index = wave.settle_index(y[keep][None, :], np.array([final]), np.array([accuracy * step]))
    return float(time[keep][index] - start), final - initial


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("data")
    parser.add_argument("--output", default="y1")
    parser.add_argument("--phase", default="ph2")
    parser.add_argument("--accuracy", type=float, default=1e-3)
    parser.add_argument("--after", type=float, default=0.0)
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    seconds, step = settle_time(wave.read(args.data), args.output, args.phase, args.accuracy, args.after)
    wave.report("step_mv", step * 1e3)
    wave.report("settle_ns", seconds * 1e9)


if __name__ == "__main__":
    wave.main(run)
