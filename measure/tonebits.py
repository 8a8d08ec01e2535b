import argparse
from pathlib import Path

from measure import dcmean, wave


def measure(waves, cycles):
    if cycles < 1:
        raise wave.WaveError(f"{cycles} cycles asked for")
    _, edges = dcmean.window(waves, cycles)
    decisions = dcmean.bits(waves, edges[:-1])
    errors, worst = dcmean.decision_errors(waves, edges[:-1], decisions)
    figures = {
        "cycles": float(decisions.size),
        "decision_errors": float(errors),
        "decision_worst_mv": worst * 1e3,
    }
    return (decisions > 0).astype(int), figures


def write(path, bits):
    try:
        with open(path, "w") as handle:
            handle.write("".join(f"{bit}\n" for bit in bits))
    except OSError as error:
        raise wave.WaveError(f"{path}: {error.strerror}") from None


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tonebits")
    parser.add_argument("data", nargs="?", default="tone.dat")
    parser.add_argument("--cycles", type=int, default=4096)
    parser.add_argument("--bits", help="0/1 output, one a line (default: the data file with suffix .bits)")
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    bits, figures = measure(wave.read(args.data), args.cycles)
    write(args.bits or Path(args.data).with_suffix(".bits"), bits)
    for name, value in figures.items():
        wave.report(name, value)


if __name__ == "__main__":
    wave.main(run)
