import argparse
import math
import re

from measure import wave

LINE = re.compile(r"^(\S+) = (\S+)$")


def contributions(path):
    """Integrated output noise from an ngspice 'print all' of a noise summary plot: the total and each named part, in V rms."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise wave.WaveError(f"{path}: {error.strerror}") from None
    values = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            raise wave.WaveError(f"{path}: unreadable line {line[:60]!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise wave.WaveError(f"{path}: {match.group(1)} is not a number") from None
    if "onoise_total" not in values:
        raise wave.WaveError(f"{path}: no onoise_total")
    return values


def flicker(values):
    """The 1/f part of onoise_total, in V rms, after checking that the devices' parts add up to the total."""
    total = values["onoise_total"]
    flicker_keys = [key for key in values if key.startswith("onoise_total") and key.endswith("1overf")]
    if not flicker_keys:
        raise wave.WaveError("no 1/f contributions listed")
    devices = {key[: -len("1overf") - 1] for key in flicker_keys}
    missing = [device for device in devices if device not in values]
    if missing:
        raise wave.WaveError(f"no total for {missing[0]}")
    device_power = sum(values[device] ** 2 for device in devices)
    if not math.isclose(device_power, total**2, rel_tol=0.01):
        raise wave.WaveError(f"the devices add up to {math.sqrt(device_power):.4g} V, not the total {total:.4g} V")
    return math.sqrt(sum(values[key] ** 2 for key in flicker_keys))


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("summary")
    parser.add_argument("--name", default="flicker_uv")
    return parser.parse_args(argv)


def run(argv=None):
    args = parse(argv)
    wave.report(args.name, flicker(contributions(args.summary)) * 1e6)


if __name__ == "__main__":
    wave.main(run)
