# ------------------------------------------------------------------------
# feedthrough.py    hold-mode feedthrough of a full-scale tone
# ------------------------------------------------------------------------

import numpy as np

from measure import raw, waves

WARMUP    = 6
RECORD    = 32
FREQUENCY = 61 / 128 * 100e6


def tone_amplitude(instants, values, frequency):
    """Amplitude of a tone of known frequency, fitted with an offset and a drift."""
    phase = 2 * np.pi * frequency * instants
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase), instants - instants.mean()])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def feedthrough_db(time, clock, vdd, differential_in, differential_out):
    """Output tone over input tone, both read at the end of each clock period."""
    rising, _ = waves.clock_edges(time, clock, vdd)
    instants = rising[WARMUP:WARMUP + RECORD] - 100e-12
    if len(instants) < RECORD:
        raise waves.MeasureError(f"only {len(instants)} clock periods after the warm-up, {RECORD} needed")
    amplitude_in = tone_amplitude(instants, waves.at(time, differential_in, instants), FREQUENCY)
    amplitude_out = tone_amplitude(instants, waves.at(time, differential_out, instants), FREQUENCY)
    if amplitude_in < 0.1:
        raise waves.MeasureError(f"the input tone is only {amplitude_in:.3g} V")
    return 20 * np.log10(amplitude_out / amplitude_in)


def measure():
    plot = raw.read(waves.run_file("feedthrough.raw"))
    vdd = waves.supply(plot)
    value = feedthrough_db(plot["time"], plot["v(clk)"], vdd, plot["v(inp)"] - plot["v(inn)"],
                           plot["v(outp)"] - plot["v(outn)"])
    return {"feedthrough_db": value}


if __name__ == "__main__":
    waves.main(measure)
