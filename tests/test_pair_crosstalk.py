# ------------------------------------------------------------------------
# test_pair_crosstalk.py    crosstalk between synthetic channels
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cases import pair_synthetic as synthetic
from measure import pair_crosstalk, raw, waves

STOP   = 133e-9
PERIOD = synthetic.PERIOD

# the bench's pulses (start, differential level) and its change of baseline
PULSES   = [(49.5e-9, -0.5), (99.5e-9, 0.5)]
BASELINE = 89.5e-9
VICTIMS  = [6, 11]


def drive(kick, pulses=PULSES, baseline=BASELINE):
    """Differential source of the step run (kick 1) or the still run (kick 0).

    Each pulse is (start, level) for one clk period, or (start, level, length).
    """
    corners, levels = [0.0], [0.5]
    events = [(pulse[0], pulse[1], pulse[0] + (pulse[2] if len(pulse) > 2 else PERIOD)) for pulse in pulses]
    events.append((baseline, None, None))
    current = 0.5
    for start, level, stop in sorted(events, key=lambda event: event[0]):
        if level is None:
            corners += [start, start + 0.2e-9]
            levels += [current, -current]
            current = -current
            continue
        away = current + kick * (level - current)
        corners += [start, start + 0.2e-9, stop, stop + 0.2e-9]
        levels += [current, away, away, current]
    return lambda time: np.interp(time, corners, levels)


def plots(moves=(0.0, 0.0), pulses=PULSES, baseline=BASELINE, swap=False, **keywords):
    """(step, still) runs; each victim's held output moves by its entry of moves once the other steps."""
    device = synthetic.Pair(drive(1, pulses, baseline), **keywords)
    step = device.plot(STOP, swap=swap)
    still = synthetic.Pair(drive(0, pulses, baseline), **keywords).plot(STOP, swap=swap)
    time = step["time"]
    edges = synthetic.falling_edges(time)
    for victim, move in zip(VICTIMS, moves):
        name = "ab"[device.channel(victim)]
        window = (time >= edges[victim] + PERIOD / 2) & (time < edges[victim] + 1.5 * PERIOD)
        step.vectors[f"v(outp{name})"][window] += move / 2
        step.vectors[f"v(outn{name})"][window] -= move / 2
    return step, still


def measure(tmp_path, monkeypatch, runs):
    for run, name in zip(runs, ("step", "still")):
        synthetic.write_raw(tmp_path / f"pair_crosstalk_{name}.raw", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return pair_crosstalk.measure()


# ---------------------------------------------------------------- known moves
@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("moves, a, b, largest", [
    ((0.10e-3, -0.04e-3), 0.10, -0.04, 0.10),
    ((0.02e-3, -0.20e-3), 0.02, -0.20, 0.20)])
def test_larger_channel_is_taken(tmp_path, monkeypatch, first, moves, a, b, largest):
    figures = measure(tmp_path, monkeypatch, plots(moves, first=first))
    if first:
        a, b = b, a
    assert figures["crosstalk_a_mv"] == pytest.approx(a, abs=1e-6)
    assert figures["crosstalk_b_mv"] == pytest.approx(b, abs=1e-6)
    assert figures["crosstalk_mv"] == pytest.approx(largest, abs=1e-6)
    assert figures["victims"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_largest_victim_of_a_channel_either_order(order):
    found = [("a", 0.1e-3), ("a", -0.3e-3), ("b", 0.2e-3), ("b", 0.05e-3)][::order]
    figures = pair_crosstalk.worst(found)
    assert figures["crosstalk_a_mv"] == pytest.approx(-0.3)
    assert figures["crosstalk_b_mv"] == pytest.approx(0.2)
    assert figures["crosstalk_mv"] == pytest.approx(0.3)


def test_stalled_start_is_left_to_the_warm_up(tmp_path, monkeypatch):
    figures = measure(tmp_path, monkeypatch, plots((0.10e-3, -0.04e-3), stall=2))
    assert figures["crosstalk_mv"] == pytest.approx(0.10, abs=1e-6)


def test_no_move_reads_zero(tmp_path, monkeypatch):
    assert measure(tmp_path, monkeypatch, plots())["crosstalk_mv"] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- wrong runs
def test_one_channel_never_victim_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="never the victim"):
        measure(tmp_path, monkeypatch, plots(pulses=PULSES[:1], baseline=1e-6))


def test_older_sample_in_both_runs_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="not already at the input"):
        measure(tmp_path, monkeypatch, plots(pulses=PULSES[:1]))


def test_input_moving_in_the_victims_hold_fails(tmp_path, monkeypatch):
    pulses = PULSES + [(79.5e-9, -0.5, 1e-9)]
    with pytest.raises(waves.MeasureError, match="input moves"):
        measure(tmp_path, monkeypatch, plots(pulses=pulses))


def test_still_run_with_the_step_fails(tmp_path, monkeypatch):
    step, _ = plots()
    with pytest.raises(waves.MeasureError, match="still run"):
        measure(tmp_path, monkeypatch, (step, step))


def test_swapped_channels_fail(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="steps"):
        measure(tmp_path, monkeypatch, plots(swap=True))


def test_missing_still_run_fails(tmp_path, monkeypatch):
    step, _ = plots()
    synthetic.write_raw(tmp_path / "pair_crosstalk_step.raw", step)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        pair_crosstalk.measure()


def test_truncated_step_run_fails(tmp_path, monkeypatch):
    measure_runs = plots()
    for run, name in zip(measure_runs, ("step", "still")):
        synthetic.write_raw(tmp_path / f"pair_crosstalk_{name}.raw", run)
    path = tmp_path / "pair_crosstalk_step.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="truncated"):
        pair_crosstalk.measure()
