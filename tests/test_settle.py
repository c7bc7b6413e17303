# ------------------------------------------------------------------------
# test_settle.py    settling time of synthetic exponential steps
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import settle, waves


def hold_node(time, target, tau):
    """Tracks target with time constant tau while the clock is high, holds otherwise."""
    node = np.empty_like(target)
    node[0] = target[0]
    tracking = synthetic.clock(time) > 0
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        node[index] = node[index - 1] + (target[index] - node[index - 1]) * (1 - np.exp(-step / tau)) * tracking[index]
    return node


def target(time, low, high):
    """low, high from mid-hold of the fifth period, low again from mid-hold of the seventh."""
    level = np.full_like(time, low)
    level[(time > 49.5e-9) & (time < 69.5e-9)] = high
    return level


def expected(tau, step):
    return tau * np.log(step / settle.BAND)


def test_exponential_settling_time():
    time = np.arange(0, 80e-9, 2e-12)
    source = target(time, 0.05, 0.55)
    node = hold_node(time, source, 0.3e-9)
    rise, fall = settle.worst(time, synthetic.clock(time), synthetic.VDD, [(node, source)])
    assert rise * 1e9 == pytest.approx(expected(0.3e-9, 0.5) * 1e9, abs=0.01)
    assert fall * 1e9 == pytest.approx(expected(0.3e-9, 0.5) * 1e9, abs=0.01)


@pytest.mark.parametrize("slow_side", [0, 1])
def test_slower_side_wins_in_either_order(slow_side):
    time = np.arange(0, 80e-9, 2e-12)
    up, down = target(time, 0.05, 0.55), target(time, 0.55, 0.05)
    taus = [0.3e-9, 0.3e-9]
    taus[slow_side] = 0.6e-9
    sides = [(hold_node(time, up, taus[0]), up), (hold_node(time, down, taus[1]), down)]
    rise, fall = settle.worst(time, synthetic.clock(time), synthetic.VDD, sides)
    assert rise * 1e9 == pytest.approx(expected(0.6e-9, 0.5) * 1e9, abs=0.01)
    assert fall * 1e9 == pytest.approx(expected(0.6e-9, 0.5) * 1e9, abs=0.01)


def test_never_settling_gives_whole_track_phase():
    time = np.arange(0, 80e-9, 2e-12)
    source = target(time, 0.05, 0.55)
    node = hold_node(time, source, 3e-9)
    rise, _ = settle.worst(time, synthetic.clock(time), synthetic.VDD, [(node, source)])
    assert rise == pytest.approx(5e-9, abs=0.02e-9)


def test_steps_in_warm_up_are_ignored():
    time = np.arange(0, 80e-9, 2e-12)
    source = np.where((time > 9.5e-9) & (time < 29.5e-9), 0.55, 0.05)
    node = hold_node(time, source, 3e-9)
    with pytest.raises(waves.MeasureError, match="both signs"):
        settle.worst(time, synthetic.clock(time), synthetic.VDD, [(node, source)])


def test_one_sign_only_fails():
    time = np.arange(0, 60e-9, 2e-12)
    source = np.where(time > 49.5e-9, 0.55, 0.05)
    node = hold_node(time, source, 0.3e-9)
    with pytest.raises(waves.MeasureError, match="both signs"):
        settle.worst(time, synthetic.clock(time), synthetic.VDD, [(node, source)])
