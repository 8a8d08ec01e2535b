import numpy as np

PERIOD = 500e-9
STEP = 5e-9
VDD = 1.8


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def clock(time, first_rise):
    phase = np.mod(time - first_rise, PERIOD)
    return np.where((time >= first_rise) & (phase < PERIOD / 2), VDD, 0.0)


def loop(x, cycles, a1=0.25, c2=0.5, b2=0.25):
    """Ideal loop: y1[n+1] = y1[n] + a1 (x - v[n]), y2[n+1] = y2[n] + c2 y1[n] - b2 v[n], v[n] = sign(y2[n]); v[0] = 1."""
    y1 = np.zeros(cycles + 1)
    y2 = np.zeros(cycles + 1)
    v = np.zeros(cycles)
    for n in range(cycles):
        v[n] = 1.0 if n == 0 or y2[n] > 0 else -1.0
        y1[n + 1] = y1[n] + a1 * (x - v[n])
        y2[n + 1] = y2[n] + c2 * y1[n] - b2 * v[n]
    return y1, y2, v


def modulator(path, x, cycles=256, waited=2, extra=4, dout_sign=1.0, flips=()):
    """A dc bench record: pd falls at 0.1 us, rst falls at the rise that opens the first counted cycle.

    The comparator fires 12 ns after each rising clk edge on y2 held through the cycle; flips
    lists cycles whose decision is written against the sign of y2.
    """
    woke = 0.1e-6
    first_rise = 0.25e-6
    release = first_rise + waited * PERIOD
    total = cycles + waited + extra
    time = np.arange(0, first_rise + total * PERIOD, STEP)
    y1, y2, v = loop(x, cycles)
    cycle = np.floor((time - release) / PERIOD).astype(int)
    inside = (cycle >= 0) & (cycle < cycles)
    decided = np.mod(time - release, PERIOD) > 20e-9
    bit = np.ones_like(time)
    index = np.clip(np.where(decided, cycle, cycle - 1), 0, cycles - 1)
    written = v.copy()
    written[list(flips)] *= -1
    bit[inside] = written[index[inside]]
    bit[cycle >= cycles] = written[-1]
    held = np.where(inside, y2[np.clip(cycle, 0, cycles - 1)], 0.0) * 0.9
    states = np.concatenate([y1, np.full(extra + 1, y1[-1])])
    settled = np.clip(np.where(np.mod(time - release, PERIOD) > PERIOD / 2 + 50e-9, cycle + 1, cycle), 0, len(states) - 1)
    columns = {
        "time": time,
        "clk": clock(time, first_rise),
        "clkc": clock(time, first_rise + 12e-9),
        "pd": np.where(time < woke, VDD, 0.0),
        "rst": np.where(time < release + 1e-9, VDD, 0.0),
        "dout": np.where(dout_sign * bit > 0, VDD, 0.0),
        "y1": np.where(cycle >= 0, states[settled], 0.0) * 0.9,
        "y2": held,
        "xin": np.full_like(time, x),
    }
    return write(path, columns)
