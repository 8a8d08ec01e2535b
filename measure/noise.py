import argparse
import math
import re

from measure import wave

LINE = re.compile(r"^(\S+) = (\S+)$")


def read_values(path):
    """Every "name = number" line of a file, as a dict; any other line fails."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise wave.WaveError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise wave.WaveError(f"{path}: not a text file") from None
    values = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            raise wave.WaveError(f"{path}: unreadable line {line[:60]!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise wave.WaveError(f"{path}: {match.group(1)} is not a number") from None
    return values


def contributions(path):
    """Integrated output noise from an ngspice 'print all' of a noise summary plot: the total and each named part, in V rms."""
    values = read_values(path)
    if "onoise_total" not in values:
        raise wave.WaveError(f"{path}: no onoise_total")
    return values


def hierarchy(device):
    """Instance path of a noise source, without its element letter: onoise_total.m.xota1.xin1.msky130 gives xota1, xin1, msky130."""
    parts = device[len("onoise_total"):].lstrip("._").split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return parts


def flicker(values, instance=None):
    """The 1/f part of onoise_total, in V rms, after checking that the devices' parts add up to the total.

    With instance (xota1, or a dotted path), only the devices inside that instance count.
    """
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
    if instance is not None:
        prefix = instance.split(".")
        paths = {key: hierarchy(key[: -len("1overf") - 1]) for key in flicker_keys}
        flicker_keys = [key for key, path in paths.items() if len(path) > len(prefix) and path[: len(prefix)] == prefix]
        if not flicker_keys:
            raise wave.WaveError(f"no 1/f contributions inside {instance}")
    return math.sqrt(sum(values[key] ** 2 for key in flicker_keys))


def chopped(inband, band, totals, instance):
    """In-band noise with instance chopped at fs/2, in V rms, with the instance's 1/f parts in the band and in the band below fs/2.

    inband and band are the noise summaries of the signal band and of the band of the same width
    below fs/2; totals holds the bench's squared in-band totals of both stages, stage1 and
    stage2 (V^2), and direct1_uv, the signal band's total, which must match inband's.
    """
    for name in ("stage1", "stage2", "direct1_uv"):
        if name not in totals:
            raise wave.WaveError(f"the totals have no {name}")
        if not math.isfinite(totals[name]) or totals[name] < 0:
            raise wave.WaveError(f"the totals' {name} is {totals[name]}")
    if not math.isclose(totals["direct1_uv"], inband["onoise_total"] * 1e6, rel_tol=1e-4):
        raise wave.WaveError(f"the totals' direct1_uv {totals['direct1_uv']:.6g} is not the summary's total "
                             f"{inband['onoise_total'] * 1e6:.6g} uV")
    removed = flicker(inband, instance)
    added = flicker(band, instance)
    if removed**2 > totals["stage1"]:
        raise wave.WaveError(f"the 1/f part of {instance}, {removed:.4g} V, exceeds the first stage's total "
                             f"{math.sqrt(totals['stage1']):.4g} V")
    return math.sqrt(totals["stage1"] + totals["stage2"] - removed**2 + added**2), removed, added


def parse(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("summary")
    parser.add_argument("--name", default="flicker_uv")
    parser.add_argument("--instance", help="count only this instance's devices in the figure under --name")
    parser.add_argument("--chopped", metavar="INSTANCE",
                        help="also print the in-band noise with this instance chopped at fs/2 (needs --band and --totals)")
    parser.add_argument("--band", help="noise summary of the band below fs/2")
    parser.add_argument("--totals", help="the bench's stage1, stage2 (V^2) and direct1_uv")
    args = parser.parse_args(argv)
    if args.chopped is not None and (args.band is None or args.totals is None):
        parser.error("--chopped needs --band and --totals")
    return args


def run(argv=None):
    args = parse(argv)
    inband = contributions(args.summary)
    figures = [(args.name, flicker(inband, args.instance))]
    if args.chopped is not None:
        total, removed, added = chopped(inband, contributions(args.band), read_values(args.totals), args.chopped)
        figures += [("flicker1_ota_uv", removed), ("flicker_fs2_uv", added), ("inband_chopped_uv", total)]
    for name, value in figures:
        wave.report(name, value * 1e6)


if __name__ == "__main__":
    wave.main(run)
