# ------------------------------------------------------------------------
# test_droop.py    droop of synthetic held outputs
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import droop, waves

STEP = 100.25e-9


def outputs(slope_p, slope_n, held=0.45):
    time = np.arange(0, 1215e-9, 50e-12)
    source = np.where(time < STEP, 0.5, -0.5)
    ripple = 2e-3 * np.sin(2 * np.pi * 100e6 * time)
    outp = 1.0 + held / 2 + slope_p * time + ripple
    outn = 1.0 - held / 2 + slope_n * time + ripple
    return time, source, outp, outn


@pytest.mark.parametrize("slope_p, slope_n, worst", [
    (3e3, 1e3, 3.0), (1e3, 3e3, 3.0), (-3e3, 1e3, 3.0), (1e3, -3e3, 3.0), (-5e3, -2e3, 5.0)])
def test_larger_magnitude_is_taken(slope_p, slope_n, worst):
    value, changes = droop.droop(*outputs(slope_p, slope_n))
    assert value * 1e3 == pytest.approx(worst, abs=1e-3)
    assert changes[0] * 1e3 == pytest.approx(slope_p * 1e-3, abs=1e-3)


def test_sample_not_held_fails():
    time, source, outp, outn = outputs(0.0, 0.0, held=-0.45)
    with pytest.raises(waves.MeasureError, match="not held"):
        droop.droop(time, source, outp, outn)


def test_short_record_fails():
    time, source, outp, outn = outputs(0.0, 0.0)
    keep = time < 900e-9
    with pytest.raises(waves.MeasureError, match="record ends"):
        droop.droop(time[keep], source[keep], outp[keep], outn[keep])


# ------------------------------------------------------------------------ entry through th_ctrl

def entry_lines(time, gates=20e-9, hold=60e-9, acknowledge=85e-9, release=None):
    def rise(at):
        return np.where(time >= at, 1.8, 0.0)
    ack_hold = rise(acknowledge)
    if release is not None:
        ack_hold[time >= release] = 0.0
    return rise(gates), rise(hold), ack_hold


def test_entry_gives_the_wait_before_hold_on():
    time, source, _, _ = outputs(0.0, 0.0)
    delay = droop.entry(time, source, *entry_lines(time), 1.8)
    assert delay * 1e9 == pytest.approx(40.0, abs=0.1)


def test_hold_on_before_out_sel_fails():
    time, source, _, _ = outputs(0.0, 0.0)
    with pytest.raises(waves.MeasureError, match="before out_sel"):
        droop.entry(time, source, *entry_lines(time, gates=60e-9, hold=20e-9), 1.8)


@pytest.mark.parametrize("acknowledge, release", [(120e-9, None), (85e-9, 900e-9)])
def test_forced_hold_not_in_force_fails(acknowledge, release):
    time, source, _, _ = outputs(0.0, 0.0)
    with pytest.raises(waves.MeasureError, match="not in force"):
        droop.entry(time, source, *entry_lines(time, acknowledge=acknowledge, release=release), 1.8)
