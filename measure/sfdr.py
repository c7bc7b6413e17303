# ------------------------------------------------------------------------
# sfdr.py    SFDR of the held differential output
# ------------------------------------------------------------------------

import argparse

import numpy as np

from measure import raw, spectrum, waves

WARMUP  = 3
RECORD  = 128
TONE    = 61


def record(plot):
    """The coherent record of differential held values after the warm-up."""
    vdd = waves.supply(plot)
    _, held = waves.held_samples(plot["time"], plot["v(clk)"], vdd, plot["v(outp)"] - plot["v(outn)"])
    if len(held) < WARMUP + RECORD:
        raise waves.MeasureError(f"{len(held)} hold phases, short of {WARMUP} warm-up and {RECORD} samples")
    return held[WARMUP:WARMUP + RECORD]


def plot_spectrum(samples, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(samples)
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    frequency = np.arange(len(power)) / RECORD * 100
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency[1:], decibels[1:], bottom=-140, basefmt=" ", markerfmt=" ")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def measure(plot_path=None, title=""):
    samples = record(raw.read(waves.run_file("sfdr.raw")))
    figures = {"sfdr_db": spectrum.sfdr_db(samples, TONE), "spur_bin": spectrum.worst_spur_bin(samples, TONE),
               "amplitude_v": np.sqrt(2 * spectrum.power_spectrum(samples)[TONE])}
    if plot_path:
        plot_spectrum(samples, plot_path, title or f"SFDR {figures['sfdr_db']:.1f} dB")
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    waves.main(lambda: measure(arguments.plot, arguments.title))
