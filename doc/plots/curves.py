import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import spectrum, wave


def spectrum_plot(path, axes):
    values = spectrum.read(path)
    power = spectrum.power_spectrum(values)
    hertz = 2e6 / values.size
    frequency = np.arange(power.size) * hertz
    keep = frequency > 0
    axes.semilogx(frequency[keep], 10 * np.log10(power[keep] / 0.5 + 1e-30), linewidth=0.6)
    axes.axvline(2e6 / 256, color="grey", linestyle="--", linewidth=0.8)
    figures = spectrum.measure(values)
    axes.text(0.02, 0.95, f"SNDR {figures['sndr_db']:.1f} dB, band edge 7.8125 kHz",
              transform=axes.transAxes, va="top")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_ylim(-170, 5)


def wakeup_plot(path, axes):
    waves = wave.read(path)
    time = waves["time"] * 1e6
    fall = wave.crossings(waves["time"], wave.column(waves, "pd"), 0.9, rising=False)[0] * 1e6
    for name in ("y1cm", "y2cm", "s1cm", "s2cm"):
        axes.plot(time - fall, wave.column(waves, name), label=name, linewidth=0.8)
    axes.set_xlim(-0.5, 6)
    axes.set_xlabel("time after pd falls (us)")
    axes.set_ylabel("common mode (V)")
    right = axes.twinx()
    right.plot(time - fall, wave.column(waves, "ib1") * 1e6, color="black", linewidth=0.8, label="ib1")
    right.set_ylabel("ib1 (uA)")
    axes.legend(loc="lower right")


def settling_plot(path, axes):
    waves = wave.read(path)
    time = waves["time"]
    rise = wave.crossings(time, wave.column(waves, "ph2"), 0.5 * wave.column(waves, "ph2").max(), rising=True)
    start = rise[rise > 3.3e-6][0]
    keep = (time > start - 20e-9) & (time < start + 300e-9)
    axes.plot((time[keep] - start) * 1e9, wave.column(waves, "y1")[keep] * 1e3, linewidth=0.8)
    axes.axvline(200, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time after ph2 rises (ns)")
    axes.set_ylabel("y1, differential (mV)")


def main(argv):
    kind, source, target, title = argv
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    {"spectrum": spectrum_plot, "wakeup": wakeup_plot, "settling": settling_plot}[kind](source, axes)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    wave.main(lambda: main(sys.argv[1:]))
