import argparse
import math

import numpy as np

from measure import wave


def readings(waves, skip, count, output="y1", phase="ph1d", reset="rst"):
    """Times and values of output at count falls of phase, after skipping skip falls past the fall of reset.

    Both edges are taken at half of the phase's high level.
    """
    time = waves["time"]
    clock = wave.column(waves, phase)
    level = 0.5 * clock.max()
    if level <= 0:
        raise wave.WaveError(f"{phase} never rises")
    released = wave.crossings(time, wave.column(waves, reset), level, rising=False)
    if released.size == 0:
        raise wave.WaveError(f"{reset} never falls")
    falls = wave.crossings(time, clock, level, rising=False)
    falls = falls[falls > released[0]][skip:skip + count]
    if falls.size < count:
        raise wave.WaveError(f"{falls.size} falls of {phase} after skipping {skip}, not {count}")
    value = wave.column(waves, output)
    return falls, np.array([wave.at(time, value, when) for when in falls])


def toggles(waves, start, end, swap="swap", phase="ph1d"):
    """Edges of swap, either way, between start and end, at half of the phase's high level."""
    time = waves["time"]
    level = 0.5 * wave.column(waves, phase).max()
    value = wave.column(waves, swap)
    edges = np.concatenate([wave.crossings(time, value, level, rising) for rising in (True, False)])
    return int(np.count_nonzero((edges > start) & (edges < end)))


def fit(values):
    """Slope a cycle, alternation and rms residual of values read once a cycle.

    The fit is a line plus a term that changes sign every cycle, so a chopped record's
    toggling leaves the slope alone.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 5:
        raise wave.WaveError("a drift needs at least five readings")
    cycle = np.arange(values.size)
    basis = np.column_stack([np.ones(values.size), cycle, (-1.0) ** cycle])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise wave.WaveError("the readings do not determine a drift")
    residual = values - basis @ coefficients
    return float(coefficients[1]), float(coefficients[2]), float(np.sqrt(np.mean(residual ** 2)))


def offset(waves, skip, cycles, gain):
    """Input-referred offset from the drift over cycles whole cycles: the slope a cycle over the integrator's gain."""
    if cycles < 4 or cycles % 2:
        raise wave.WaveError(f"the drift needs an even number of cycles, at least 4, not {cycles}")
    times, values = readings(waves, skip, cycles + 1)
    slope, alternation, residual = fit(values)
    return {
        "offset": slope / gain,
        "alternation": alternation / gain,
        "residual": residual / gain,
        "start": times[0],
        "end": times[-1],
    }


def suppression_db(unchopped, chopped):
    if unchopped == 0 or chopped == 0:
        raise wave.WaveError("an offset of exactly zero has no ratio")
    return 20 * math.log10(abs(unchopped) / abs(chopped))


def toggle_error(unchopped, chopped, skip, count):
    """Held output, the worst difference of the chopped record from the unchopped one, read at the same
    falls, and the worst change of that difference from one cycle to the next, each as a share of the
    held output.

    The difference gathers every toggle since the first; its change across one cycle is the error
    of that cycle's toggle alone. Every cycle of the window must hold a toggle of swap in the
    chopped record.
    """
    if count < 2:
        raise wave.WaveError("the window needs at least two cycles")
    times, held = readings(unchopped, skip, count)
    chopped_times, values = readings(chopped, skip, count)
    if np.max(np.abs(times - chopped_times)) > 5e-9:
        raise wave.WaveError("the two records read y1 at different times")
    edges = [toggles(chopped, start, end) for start, end in zip(chopped_times[:-1], chopped_times[1:])]
    if min(edges) != 1 or max(edges) != 1:
        raise wave.WaveError(f"swap toggled {edges} times in the cycles of the window, not once each")
    level = float(np.mean(held))
    if level == 0:
        raise wave.WaveError("the held output is exactly zero")
    difference = values - held
    worst = float(np.max(np.abs(difference)))
    step = float(np.max(np.abs(np.diff(difference))))
    return level, worst / abs(level), step / abs(level)


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.chop")
    commands = parser.add_subparsers(dest="command", required=True)
    drift = commands.add_parser("drift", help="offsets and suppression from the integrator's drift")
    drift.add_argument("unchopped")
    drift.add_argument("chopped")
    drift.add_argument("--skip", type=int, required=True, help="falls of ph1d after rst falls before the first reading")
    drift.add_argument("--cycles", type=int, required=True)
    drift.add_argument("--gain", type=float, default=0.25, help="the integrator's gain a1")
    toggle = commands.add_parser("toggle", help="y1's error at ph1d after each toggle")
    toggle.add_argument("unchopped")
    toggle.add_argument("chopped")
    toggle.add_argument("--skip", type=int, required=True)
    toggle.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)
    if args.skip < 0:
        parser.error("--skip must not be negative")
    if args.command == "drift" and args.gain <= 0:
        parser.error("--gain must be positive")
    return args


def run(argv=None):
    args = parse(argv)
    unchopped = wave.read(args.unchopped)
    chopped = wave.read(args.chopped)
    if args.command == "drift":
        plain = offset(unchopped, args.skip, args.cycles, args.gain)
        chopping = offset(chopped, args.skip, args.cycles, args.gain)
        wave.report("offset_unchopped_uv", plain["offset"] * 1e6)
        wave.report("offset_chopped_uv", chopping["offset"] * 1e6)
        wave.report("suppression_db", suppression_db(plain["offset"], chopping["offset"]))
        wave.report("alternation_chopped_uv", chopping["alternation"] * 1e6)
        wave.report("fit_residual_uv", max(plain["residual"], chopping["residual"]) * 1e6)
        wave.report("swap_toggles", toggles(chopped, chopping["start"], chopping["end"]))
    else:
        level, error, step = toggle_error(unchopped, chopped, args.skip, args.cycles)
        wave.report("y1_v", level)
        wave.report("error_pct", error * 100)
        wave.report("step_pct", step * 100)


if __name__ == "__main__":
    wave.main(run)
