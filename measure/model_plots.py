# ------------------------------------------------------------------------
# model_plots.py    long spectrum and SFDR over frequency, model only
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import pathlib

import numpy as np

from measure import characterise, model_sfdr, spectrum, waves

CLOCK_MHZ = 100.0

# near 61/128 of the clock, on a 4096-point record
SPECTRUM_SAMPLES = 4096
SPECTRUM_CYCLES  = 1951

# From the agreement bench's low tone (7/64) to its high one (61/128), the
# range over which the model is held to the transistors. The end points repeat
# 64 and 128 phases, and the odd counts between them take 512.
SWEEP_SAMPLES = 512
SWEEP_CYCLES  = [56, 61, 81, 101, 121, 141, 161, 181, 201, 221, 244]


def spectrum_record(image, parameters, folder):
    samples = model_sfdr.run_record(image, parameters, folder, "spectrum", SPECTRUM_CYCLES, SPECTRUM_SAMPLES)
    return samples, spectrum.sfdr_db(samples, SPECTRUM_CYCLES)


def frequency_sweep(image, parameters, folder, jobs=2):
    """(frequency in MHz, SFDR in dB) of each coherent tone of the sweep."""
    def one(cycles):
        samples = model_sfdr.run_record(image, parameters, folder, f"sweep_{cycles}", cycles, SWEEP_SAMPLES)
        return spectrum.sfdr_db(samples, cycles)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        values = list(pool.map(one, SWEEP_CYCLES))
    frequencies = np.array(SWEEP_CYCLES) / SWEEP_SAMPLES * CLOCK_MHZ
    return frequencies, np.array(values)


def plot_spectrum(samples, sfdr, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(samples)
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    frequency = np.arange(len(power)) / len(samples) * CLOCK_MHZ
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[1:], decibels[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-160, 5)
    axes.set_title(f"{title}, SFDR {sfdr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_sweep(frequencies, values, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequencies, values, marker="o", markersize=3)
    axes.axhline(54, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SFDR (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["spectrum", "frequency"])
    parser.add_argument("--params", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--plot", required=True)
    arguments = parser.parse_args()

    characterise.read_parameters(arguments.params)
    folder = pathlib.Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = model_sfdr.compile_model(folder)
    title = f"model, {pathlib.Path(arguments.params).name}"
    if arguments.record == "spectrum":
        samples, sfdr = spectrum_record(image, arguments.params, folder)
        plot_spectrum(samples, sfdr, arguments.plot, f"{SPECTRUM_SAMPLES}-point spectrum, {title}")
        return {"sfdr_db": sfdr}
    frequencies, values = frequency_sweep(image, arguments.params, folder)
    plot_sweep(frequencies, values, arguments.plot, f"SFDR from 7/64 to 61/128 of the clock, 1.0 Vppd, {title}")
    for frequency, value in zip(frequencies, values):
        print(f"{frequency:8.3f} MHz  {value:6.2f} dB")
    return {"lowest_sfdr_db": values.min()}


if __name__ == "__main__":
    waves.main(main)
