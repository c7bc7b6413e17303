# ------------------------------------------------------------------------
# synthetic.py    waveforms of an ideal track-and-hold for the tests
# ------------------------------------------------------------------------

import numpy as np

VDD    = 1.8
PERIOD = 10e-9
RISE   = 2.05e-9
STEP   = 10e-12


def clock(time, track_high=True):
    """Square clock, high from RISE for half a period; inverted when track_high is False."""
    phase = np.mod(time - RISE, PERIOD) < PERIOD / 2
    high = phase if track_high else ~phase
    return np.where(high, VDD, 0.0)


def track_and_hold(time, signal, gain=1.0, shift=0.0, sample_on_fall=True):
    """Output that follows gain * signal + shift while tracking and holds otherwise.

    sample_on_fall=False holds on the clock's rising edge instead: the swapped edge.
    """
    tracking = np.mod(time - RISE, PERIOD) < PERIOD / 2
    if not sample_on_fall:
        tracking = ~tracking
    out = np.empty_like(signal)
    held = gain * signal[0] + shift
    for index, on in enumerate(tracking):
        if on:
            held = gain * signal[index] + shift
        out[index] = held
    return out


def timebase(periods):
    return np.arange(0, periods * PERIOD + RISE + 1e-9, STEP)
