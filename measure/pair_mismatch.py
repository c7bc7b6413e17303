# ------------------------------------------------------------------------
# pair_mismatch.py    skew, gain and offset of channel A against B
# ------------------------------------------------------------------------

import numpy as np

from measure import pair_waves, raw, waves

FREQUENCY = 40e6
WARMUP    = 4
SAMPLES   = 5

# sanity bounds on each channel's own fit
INSTANT_LIMIT  = 2e-9
RESIDUAL_LIMIT = 5e-3


def sine_fit(instants, values):
    """(offset, amplitude, phase, rms residual) of values fitted as o + A sin(w t + phase)."""
    omega = 2 * np.pi * FREQUENCY
    basis = np.column_stack([np.ones_like(instants), np.sin(omega * instants), np.cos(omega * instants)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([offset, sine, cosine])
    return offset, np.hypot(sine, cosine), np.arctan2(cosine, sine), float(np.sqrt(np.mean(residual ** 2)))


def source_fit(time, source, start, stop):
    """(amplitude, phase) of the differential source over the sampled span, which must be a pure sine."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 8:
        raise waves.MeasureError("the source holds fewer than eight points over the samples")
    _, amplitude, phase, residual = sine_fit(time[span], source[span])
    if amplitude < 0.1 or residual > 1e-3 * amplitude:
        raise waves.MeasureError(f"the source is not a {FREQUENCY / 1e6:.4g} MHz sine "
                                 f"(amplitude {amplitude:.3g} V, residual {residual:.3g} V)")
    return amplitude, phase


def channel_fit(instants, values, amplitude, phase):
    """(offset, gain, instant) of one channel against the source's amplitude and phase.

    instant is the delay of the channel's sampling from its clk edge, taken
    from the phase of its held values.
    """
    offset, held_amplitude, held_phase, residual = sine_fit(instants, values)
    shift = np.angle(np.exp(1j * (held_phase - phase)))
    instant = shift / (2 * np.pi * FREQUENCY)
    if abs(instant) > INSTANT_LIMIT:
        raise waves.MeasureError(f"a channel samples {instant * 1e9:.3g} ns from its clk edge, "
                                 "so its samples are not its own")
    if residual > RESIDUAL_LIMIT:
        raise waves.MeasureError(f"a channel's held values leave {residual * 1e3:.3g} mV rms about the sine")
    return offset, held_amplitude / amplitude, instant, residual


def differences(instants, channels, values, amplitude, phase):
    """Figures of A minus B from the first SAMPLES samples of each channel."""
    if len(values) < 2 * SAMPLES:
        raise waves.MeasureError(f"{len(values)} samples read after {WARMUP} warm-up edges, short of "
                                 f"{SAMPLES} a channel")
    chosen = slice(0, 2 * SAMPLES)
    instants, channels, values = instants[chosen], channels[chosen], values[chosen]
    fits = {}
    for index, name in enumerate(pair_waves.CHANNELS):
        mine = channels == index
        if np.count_nonzero(mine) != SAMPLES:
            raise waves.MeasureError(f"channel {name.upper()} has {np.count_nonzero(mine)} samples, not {SAMPLES}")
        fits[name] = channel_fit(instants[mine], values[mine], amplitude, phase)
    (offset_a, gain_a, instant_a, residual_a), (offset_b, gain_b, instant_b, residual_b) = fits["a"], fits["b"]
    return {"skew_ps":      (instant_a - instant_b) * 1e12,
            "gain_pct":     (gain_a - gain_b) / ((gain_a + gain_b) / 2) * 100,
            "offset_mv":    (offset_a - offset_b) * 1e3,
            "instant_a_ps": instant_a * 1e12,
            "instant_b_ps": instant_b * 1e12,
            "gain_a":       gain_a,
            "gain_b":       gain_b,
            "residual_mv":  max(residual_a, residual_b) * 1e3}


def measure():
    plot = raw.read(waves.run_file("pair_mismatch.raw"))
    instants, channels, values = pair_waves.interleaved(plot, WARMUP)
    source = plot["v(sourcep)"] - plot["v(sourcen)"]
    amplitude, phase = source_fit(plot["time"], source, instants[0], instants[-1])
    return differences(instants, channels, values, amplitude, phase)


if __name__ == "__main__":
    waves.main(measure)
