# ------------------------------------------------------------------------
# instant.py    sampling instant from held samples of a slow tone
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

FREQUENCY = 25e6
WARMUP    = 3
LEFT_OUT  = 1
EDGES     = 4
LIMIT     = 2e-9


def tone_zero(time, tone, start, stop, frequency=FREQUENCY):
    """The first rising zero crossing of the tone between start and stop.

    Every crossing in that window must lie a whole number of half periods
    from it, so a tone of another frequency fails.
    """
    rising = waves.crossings(time, tone, 0.0, True)
    falling = waves.crossings(time, tone, 0.0, False)
    rising = rising[(rising >= start) & (rising <= stop)]
    falling = falling[(falling >= start) & (falling <= stop)]
    if not rising.size:
        raise waves.MeasureError("the tone has no rising zero crossing near the sampling edges")
    zero = rising[0]
    half = 0.5 / frequency
    steps = (np.r_[rising, falling] - zero) / half
    if np.max(np.abs(steps - np.round(steps))) * half > 1e-12:
        raise waves.MeasureError(f"the tone's zero crossings are not {half * 1e9:.4g} ns apart")
    return zero


def instant(edges, held, zero, frequency=FREQUENCY):
    """(seconds from the falling clk edges to the tone's sampled point, held amplitude).

    The held values are fitted as offset + a sin(phase) + b cos(phase), with
    phase = omega (edge - zero). A sample taken tau late reads
    offset + A sin(phase + omega tau), so omega tau = atan2(b, a). At edges on
    the rising and falling zero crossings and both peaks this is the
    zero-crossing difference over twice the slope, and offset and gain cancel.
    """
    omega = 2 * np.pi * frequency
    phase = omega * (np.asarray(edges) - zero)
    basis = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    if np.linalg.cond(basis) > 10:
        raise waves.MeasureError("the sampling edges do not span both zero crossings and both peaks")
    (_, a, b), *_ = np.linalg.lstsq(basis, np.asarray(held), rcond=None)
    amplitude = float(np.hypot(a, b))
    if amplitude < 0.05:
        raise waves.MeasureError(f"the held tone is {amplitude * 1e3:.3g} mV, too small to time")
    seconds = float(np.arctan2(b, a)) / omega
    if abs(seconds) > LIMIT:
        raise waves.MeasureError(f"the tone was sampled {seconds * 1e9:.3g} ns from the falling clk edge, "
                                 "so the held samples are not those of the falling edges")
    return seconds, amplitude


def measure():
    plot = raw.read(waves.run_file("instant.raw"))
    vdd = waves.supply(plot)
    time = plot["time"]
    edges, held = waves.held_samples(time, plot["v(clk)"], vdd, plot["v(outp)"] - plot["v(outn)"])
    first = WARMUP + LEFT_OUT
    if len(held) < first + EDGES:
        raise waves.MeasureError(f"{len(held)} hold phases, short of {first} before and {EDGES} sampling edges")
    edges, held = edges[first:first + EDGES], held[first:first + EDGES]

    period = 1 / FREQUENCY
    zero = tone_zero(time, plot["v(sourcep)"] - plot["v(sourcen)"], edges[0] - period / 2, edges[-1])
    seconds, amplitude = instant(edges, held, zero)
    return {"instant_ps": seconds * 1e12, "amplitude_v": amplitude}


if __name__ == "__main__":
    waves.main(measure)
