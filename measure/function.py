# ------------------------------------------------------------------------
# function.py    gain of held output over sampled input
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

WARMUP = 4


def transfer(time, clock, vdd, inp, inn, outp, outn, warmup=WARMUP, least=3):
    """(sampled differential input, held differential output), one pair a hold.

    At least least holds must follow the warm-up.
    """
    instants, held = waves.held_samples(time, clock, vdd, outp - outn)
    sampled = waves.at(time, inp - inn, instants)
    if len(held) < warmup + least:
        raise waves.MeasureError(f"only {len(held)} hold phases, {warmup} of them warm-up")
    return sampled[warmup:], held[warmup:]


def gain(sampled, held):
    """Slope and intercept of the held output regressed on the sampled input."""
    if np.ptp(sampled) < 0.1:
        raise waves.MeasureError("the sampled input spans under 0.1 V, so no gain can be fitted")
    slope, intercept = np.polyfit(sampled, held, 1)
    return slope, intercept


def measure():
    plot = raw.read(waves.run_file("function.raw"))
    vdd = waves.supply(plot)
    sampled, held = transfer(plot["time"], plot["v(clk)"], vdd, plot["v(inp)"], plot["v(inn)"],
                             plot["v(outp)"], plot["v(outn)"])
    slope, intercept = gain(sampled, held)
    residual = held - (slope * sampled + intercept)
    return {"gain": slope, "shift_mv": intercept * 1e3, "worst_residual_mv": np.max(np.abs(residual)) * 1e3}


if __name__ == "__main__":
    waves.main(measure)
