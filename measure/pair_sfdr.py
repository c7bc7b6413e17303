# ------------------------------------------------------------------------
# pair_sfdr.py    SFDR and power of the interleaved pair
# ------------------------------------------------------------------------

import numpy as np

from measure import pair_waves, raw, spectrum, waves

WARMUP  = 4
RECORD  = 128
TONE    = 61
NYQUIST = RECORD // 2
IMAGE   = NYQUIST - TONE
FLOOR   = 1e-30


def record(instants, values):
    """(instants, values) of the coherent record, the samples after the warm-up edges."""
    if len(values) < RECORD:
        raise waves.MeasureError(f"{len(values)} samples read after {WARMUP} warm-up edges, short of {RECORD}")
    return instants[:RECORD], values[:RECORD]


def dbc(power, index):
    return 10 * np.log10(max(power[index], FLOOR) / power[TONE])


def figures(samples):
    """SFDR with every spur, SFDR without the fs/2 bin, and the image and fs/2 spurs in dBc."""
    power = spectrum.power_spectrum(samples)
    with_all = spectrum.sfdr_db(samples, TONE)
    spurs = np.delete(power, [0, TONE, NYQUIST])
    if spurs.max() <= 0:
        raise waves.MeasureError("the record has no spur outside fs/2, which no simulation gives")
    return {"sfdr_db":        with_all,
            "sfdr_no_fs2_db": 10 * np.log10(power[TONE] / spurs.max()),
            "image_dbc":      dbc(power, IMAGE),
            "fs2_dbc":        dbc(power, NYQUIST),
            "spur_bin":       spectrum.worst_spur_bin(samples, TONE)}


def power_mw(time, current, vdd, start, stop):
    """Average power drawn from the supply between start and stop, in mW."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise waves.MeasureError(f"the power window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(span, time, current)
    charge = np.sum(np.diff(span) * (drawn[1:] + drawn[:-1]) / 2)
    return float(charge / (stop - start) * vdd * 1e3)


def measure():
    plot = raw.read(waves.run_file("pair_sfdr.raw"))
    instants, _, values = pair_waves.interleaved(plot, WARMUP)
    edges, samples = record(instants, values)
    result = figures(samples)
    period = (edges[-1] - edges[0]) / (RECORD - 1)
    result["power_mw"] = power_mw(plot["time"], plot["i(vsup)"], waves.supply(plot),
                                  edges[0], edges[0] + RECORD * period)
    result["amplitude_v"] = np.sqrt(2 * spectrum.power_spectrum(samples)[TONE])
    return result


if __name__ == "__main__":
    waves.main(measure)
