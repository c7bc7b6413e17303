# ------------------------------------------------------------------------
# test_function.py    gain of a synthetic track-and-hold
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import function, offset, waves

LEVELS = [0.0, 0.4, -0.3, 0.3, -0.5, 0.1, 0.5, -0.2, 0.2, -0.4, 0.0]


def staircase(time):
    """Differential levels that change in mid-hold, 7.45 ns after each rising edge."""
    index = np.clip(((time - synthetic.RISE - 7.45e-9) // synthetic.PERIOD + 1).astype(int), 0, len(LEVELS) - 1)
    return np.array(LEVELS)[index]


def run(gain=1.0, shift=0.0, sample_on_fall=True, track_high=True):
    time = synthetic.timebase(11)
    difference = staircase(time)
    out = synthetic.track_and_hold(time, difference, gain, shift, sample_on_fall)
    clock = synthetic.clock(time, track_high)
    sampled, held = function.transfer(time, clock, synthetic.VDD, 0.3 + difference / 2, 0.3 - difference / 2,
                                      1.0 + out / 2, 1.0 - out / 2)
    return function.gain(sampled, held)


@pytest.mark.parametrize("gain", [0.5, 0.93, 1.0])
def test_gain_is_recovered(gain):
    slope, intercept = run(gain=gain, shift=0.004)
    assert slope == pytest.approx(gain, abs=1e-6)
    assert intercept == pytest.approx(0.004, abs=1e-6)


def test_swapped_edge_is_not_a_gain_of_one():
    slope, _ = run(sample_on_fall=False)
    assert abs(slope - 1.0) > 0.2


def test_value_is_read_at_the_end_of_hold():
    time = synthetic.timebase(6)
    tracking = synthetic.clock(time) > 0
    count = np.cumsum(np.r_[0, np.diff(tracking.astype(int)) < 0])
    out = np.where(tracking, -1.0, count)
    instants, held = waves.held_samples(time, synthetic.clock(time), synthetic.VDD, out)
    assert list(held) == list(range(1, len(held) + 1))
    assert instants[0] == pytest.approx(synthetic.RISE + synthetic.PERIOD / 2, abs=2e-11)


def test_flat_input_fails():
    time = synthetic.timebase(8)
    out = np.full_like(time, 0.01)
    with pytest.raises(waves.MeasureError):
        sampled, held = function.transfer(time, synthetic.clock(time), synthetic.VDD, 0.3 + 0 * time,
                                          0.3 + 0 * time, 1.0 + out, 1.0 - out)
        function.gain(sampled, held)


def test_too_few_holds_fail():
    time = synthetic.timebase(4)
    with pytest.raises(waves.MeasureError):
        function.transfer(time, synthetic.clock(time), synthetic.VDD, 0 * time, 0 * time, 0 * time, 0 * time)


def test_offset_reads_two_holds_after_the_warm_up():
    time = synthetic.timebase(function.WARMUP + 2)
    clock = synthetic.clock(time)
    sampled, held = function.transfer(time, clock, synthetic.VDD, 0 * time, 0 * time, 0 * time, 0 * time,
                                      least=offset.SAMPLES)
    assert len(held) == offset.SAMPLES
    with pytest.raises(waves.MeasureError):
        function.transfer(time, clock, synthetic.VDD, 0 * time, 0 * time, 0 * time, 0 * time)
