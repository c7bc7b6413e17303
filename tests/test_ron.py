# ------------------------------------------------------------------------
# test_ron.py    switch on-resistance of a synthetic sampler
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import raw, ron, waves

LEVELS = [0.3, 0.3, 0.05, 0.15, 0.25, 0.35, 0.45, 0.55]
SINK   = 50e-6


def staircase(time, levels):
    """One level a clock period, changing in mid-hold."""
    index = np.clip(((time - synthetic.RISE + 2.5e-9) // synthetic.PERIOD).astype(int), 0, len(levels) - 1)
    return np.array(levels)[index]


def sampler(slope, offset, levels=LEVELS, sink=SINK, track_high=True):
    """Input, hold node and sink current of a switch whose resistance is offset + slope * input."""
    time = synthetic.timebase(len(levels))
    phi = synthetic.clock(time, track_high)
    tracking = phi > synthetic.VDD / 2
    source = staircase(time, levels)
    current = np.where(tracking, sink, 0.0)
    resistance = offset + slope * source
    hold = synthetic.track_and_hold(time, source - resistance * sink)
    hold = np.where(tracking, source - resistance * sink, hold)
    return time, phi, source, hold, current


def run(first, second, **options):
    time, phi, source_p, hold_p, current_p = sampler(*first, **options)
    _, _, source_n, hold_n, current_n = sampler(*second, levels=LEVELS[:2] + LEVELS[:1:-1])
    return ron.ron(time, phi, synthetic.VDD, [(source_p, hold_p, current_p), (source_n, hold_n, current_n)])


def test_resistance_is_recovered_at_every_level():
    (levels_p, values_p), (levels_n, values_n) = run((60.0, 100.0), (40.0, 90.0))
    assert list(levels_p) == pytest.approx([0.05, 0.15, 0.25, 0.35, 0.45, 0.55])
    assert values_p == pytest.approx(100.0 + 60.0 * levels_p, rel=1e-6)
    assert values_n == pytest.approx(90.0 + 40.0 * levels_n, rel=1e-6)


@pytest.mark.parametrize("first, second", [((60.0, 100.0), (-20.0, 110.0)), ((-20.0, 110.0), (60.0, 100.0))])
def test_worst_side_in_either_order(first, second):
    value, level = ron.worst(run(first, second))
    assert value == pytest.approx(133.0, rel=1e-6)
    assert level == pytest.approx(0.55)


def test_worst_low_in_the_range():
    value, level = ron.worst(run((-60.0, 150.0), (-20.0, 110.0)))
    assert value == pytest.approx(147.0, rel=1e-6)
    assert level == pytest.approx(0.05)


def test_read_at_the_end_of_track():
    time = synthetic.timebase(4)
    phi = synthetic.clock(time)
    ends = ron.track_ends(time, phi, synthetic.VDD)
    assert ends[0] == pytest.approx(synthetic.RISE + synthetic.PERIOD / 2 - ron.GUARD, abs=2e-11)


def test_swapped_clock_fails():
    time, phi, source, hold, current = sampler(60.0, 100.0)
    inverted = synthetic.VDD - phi
    with pytest.raises(waves.MeasureError):
        ron.ron(time, inverted, synthetic.VDD, [(source, hold, current)])


def test_hold_above_input_fails():
    time, phi, source, hold, current = sampler(60.0, 100.0)
    with pytest.raises(waves.MeasureError):
        ron.ron(time, phi, synthetic.VDD, [(source, 2 * source - hold, current)])


def test_missing_sink_fails():
    time, phi, source, hold, current = sampler(60.0, 100.0)
    with pytest.raises(waves.MeasureError):
        ron.ron(time, phi, synthetic.VDD, [(source, hold, 0 * current)])


def test_too_few_track_phases_fail():
    time, phi, source, hold, current = sampler(60.0, 100.0, levels=LEVELS[:3])
    with pytest.raises(waves.MeasureError):
        ron.ron(time, phi, synthetic.VDD, [(source, hold, current)])


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        ron.measure()


def test_garbled_run_fails(tmp_path, monkeypatch):
    (tmp_path / "ron.raw").write_bytes(b"Title: ron\nNo. Variables: 2\nNo. Points: 3\nVariables:\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        ron.measure()
