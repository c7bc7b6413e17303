# ------------------------------------------------------------------------
# test_testmode.py    test-mode readings of synthetic tester runs
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import testmode, waves

VDD   = synthetic.VDD
STEP  = 50e-12
HELD  = 0.383
INPUT = 0.4

# update instants and mode-line edges, in ns
ENTER = 183.6
LEAVE = 963.6


def timebase(stop):
    return np.arange(0, stop * 1e-9, STEP)


def level(time, edges, start=0):
    """Logic wave that toggles at each edge (ns), with 100 ps ramps."""
    wave = np.full_like(time, VDD * start)
    high = bool(start)
    for edge in edges:
        high = not high
        ramp = np.clip((time - edge * 1e-9) / 100e-12, 0, 1)
        wave = wave + (VDD if high else -VDD) * ramp
    return wave


def frame_waves(time, frames):
    """tck at 50 MHz rising at 3.6 ns + 20 ns k, and tsen falling 10 ns before each update."""
    tck = level(time, [3.6 + 10 * k for k in range(int(time[-1] / 10e-9))])
    tsen = level(time, [edge for update in frames for edge in (update - 170, update - 10)])
    return tck, tsen


def lines(time, track_on=(), hold_on=(), out_sel=(), bias_sel=()):
    return {"track_on": level(time, track_on), "hold_on": level(time, hold_on),
            "out_sel": level(time, out_sel), "bias_sel": level(time, bias_sel)}


# ------------------------------------------------------------------------ frames

def test_update_is_the_tck_edge_after_tsen():
    time = timebase(600)
    tck, tsen = frame_waves(time, [ENTER, 503.6])
    assert testmode.updates(time, tsen, tck, VDD) * 1e9 == pytest.approx([ENTER + 0.05, 503.65], abs=0.01)


def test_no_frame_fails():
    time = timebase(600)
    tck, _ = frame_waves(time, [])
    with pytest.raises(waves.MeasureError, match="never completes"):
        testmode.updates(time, np.zeros_like(time), tck, VDD)


# ------------------------------------------------------------------------ forced hold

def hold_scene(error, hold_on=504.2, ack_hold=527.1, strobe=884.2, late=0.0):
    """Forced hold entered at ENTER with the pins settling until 1 ns before strobe.

    late adds a tail that is still on the pins at strobe and gone 20 ns after it.
    """
    time = timebase(1100)
    clock = synthetic.clock(time)
    held = synthetic.track_and_hold(time, np.full_like(time, HELD)) + 1e-3 * (clock > 0)
    pins = np.where(time < (strobe - 1) * 1e-9, HELD + 0.1, HELD + error)
    pins = pins + late * (np.abs(time - strobe * 1e-9) < 20e-9)
    modes = lines(time, hold_on=(hold_on, LEAVE + 0.6), out_sel=(ENTER + 0.6, LEAVE + 0.6))
    acknowledge = level(time, (ack_hold, LEAVE + 25))
    strobe_wave = level(time, (strobe, LEAVE + 0.6))
    return time, clock, modes, acknowledge, strobe_wave, held, pins, np.full_like(time, INPUT)


@pytest.mark.parametrize("error", [1.5e-3, -1.5e-3, 3e-3])
def test_hold_error_is_the_magnitude_at_strobe(error):
    time, clock, modes, ack, strobe, held, pins, source = hold_scene(error)
    figures = testmode.forced_hold(time, VDD, clock, modes, ack, strobe, held, pins, source,
                                   np.array([ENTER, LEAVE]) * 1e-9)
    assert figures["hold_error_mv"] == pytest.approx(abs(error) * 1e3, abs=1e-6)
    assert figures["hold_minus_input_mv"] == pytest.approx((HELD + error - INPUT) * 1e3, abs=1e-6)
    assert figures["hold_on_delay_ns"] == pytest.approx(504.2 - ENTER - 0.6, abs=0.01)


def test_hold_reads_at_strobe_not_later():
    time, clock, modes, ack, strobe, held, pins, source = hold_scene(0.0, late=5e-3)
    figures = testmode.forced_hold(time, VDD, clock, modes, ack, strobe, held, pins, source,
                                   np.array([ENTER, LEAVE]) * 1e-9)
    assert figures["hold_error_mv"] == pytest.approx(5.0, abs=1e-6)


def test_hold_on_before_out_sel_fails():
    time, clock, modes, ack, strobe, held, pins, source = hold_scene(0.0)
    modes["hold_on"] = level(time, (ENTER + 0.4, LEAVE + 0.6))
    with pytest.raises(waves.MeasureError):
        testmode.forced_hold(time, VDD, clock, modes, ack, strobe, held, pins, source,
                             np.array([ENTER, LEAVE]) * 1e-9)


def test_strobe_before_acknowledge_fails():
    time, clock, modes, ack, strobe, held, pins, source = hold_scene(0.0, ack_hold=600.0, strobe=590.0)
    with pytest.raises(waves.MeasureError, match="before ack_hold"):
        testmode.forced_hold(time, VDD, clock, modes, ack, strobe, held, pins, source,
                             np.array([ENTER, LEAVE]) * 1e-9)


def test_missing_strobe_fails():
    time, clock, modes, ack, _, held, pins, source = hold_scene(0.0)
    with pytest.raises(waves.MeasureError, match="strobe does not rise"):
        testmode.forced_hold(time, VDD, clock, modes, ack, np.zeros_like(time), held, pins, source,
                             np.array([ENTER, LEAVE]) * 1e-9)


# ------------------------------------------------------------------------ bias measure

def bias_scene(copy, reference=15e-6):
    time = timebase(700)
    modes = lines(time, bias_sel=(ENTER + 0.6, 584.2))
    strobe = level(time, (524.2, 584.2))
    ripple = 0.3e-6 * np.sin(2 * np.pi * 100e6 * time)
    return time, modes, strobe, copy + ripple, np.full_like(time, reference)


@pytest.mark.parametrize("copy, percent", [(14.85e-6, 1.0), (15.15e-6, 1.0), (14.7e-6, 2.0)])
def test_bias_error_is_the_magnitude(copy, percent):
    time, modes, strobe, current, reference = bias_scene(copy)
    figures = testmode.bias_measure(time, VDD, modes, strobe, current, reference,
                                    np.array([ENTER, 583.6]) * 1e-9)
    assert figures["bias_error_pct"] == pytest.approx(percent, abs=0.01)


def test_dead_reference_fails():
    time, modes, strobe, current, reference = bias_scene(15e-6, reference=1e-9)
    with pytest.raises(waves.MeasureError, match="dead"):
        testmode.bias_measure(time, VDD, modes, strobe, current, reference, np.array([ENTER, 583.6]) * 1e-9)


def test_wrong_mode_line_fails():
    time, _, strobe, current, reference = bias_scene(15e-6)
    modes = lines(time, out_sel=(ENTER + 0.6, 584.2))
    with pytest.raises(waves.MeasureError, match="mode lines"):
        testmode.bias_measure(time, VDD, modes, strobe, current, reference, np.array([ENTER, 583.6]) * 1e-9)


# ------------------------------------------------------------------------ continuous track

STOP, RESTART = 1102.05, 2702.05
FRAMES = np.array([ENTER, 643.6, 1283.6, 1783.6]) * 1e-9


def track_scene(first=2e-3, stopped_rise=None, restart_strobe=True):
    """Continuous track from ENTER to 643.6 ns, then clk stopped from STOP to RESTART.

    The first sample after continuous track is off by first.
    """
    time = timebase(3200)
    clock = synthetic.clock(time)
    clock[(time > STOP * 1e-9) & (time < RESTART * 1e-9)] = 0.0
    held = synthetic.track_and_hold(time, np.full_like(time, HELD))
    released = 672.05
    first_hold = (time > 677.05e-9) & (time < 682.05e-9)
    held[first_hold] += first
    modes = lines(time, track_on=(ENTER + 0.6, 643.6 + 0.6, 1283.6 + 0.6, 1783.6 + 0.6),
                  out_sel=(ENTER + 0.6, 643.6 + 0.6, 1283.6 + 0.6), hold_on=(2103.6,))
    ack_track = level(time, (212.05, released))
    edges = [553.6, 643.6 + 0.6]
    if stopped_rise:
        edges += [stopped_rise, stopped_rise + 20]
    if restart_strobe:
        edges += [3000.0]
    strobe = level(time, sorted(edges))
    return time, clock, modes, ack_track, strobe, held


@pytest.mark.parametrize("first", [2e-3, -2e-3, 4e-3])
def test_first_sample_after_track(first):
    time, clock, modes, ack, strobe, held = track_scene(first=first)
    figures = testmode.continuous_track(time, VDD, clock, modes, ack, strobe, held, FRAMES)
    assert figures["first_sample_mv"] == pytest.approx(abs(first) * 1e3, abs=1e-6)
    assert figures["first_sample_signed_mv"] == pytest.approx(first * 1e3, abs=1e-6)
    assert figures["stopped_strobes"] == 0


def test_strobe_with_clock_stopped_is_counted():
    time, clock, modes, ack, strobe, held = track_scene(stopped_rise=1500.0)
    figures = testmode.continuous_track(time, VDD, clock, modes, ack, strobe, held, FRAMES)
    assert figures["stopped_strobes"] == 1


def test_no_strobe_after_restart_fails():
    time, clock, modes, ack, strobe, held = track_scene(restart_strobe=False)
    with pytest.raises(waves.MeasureError, match="restarts"):
        testmode.continuous_track(time, VDD, clock, modes, ack, strobe, held, FRAMES)


def test_clock_that_never_stops_fails():
    time, _, modes, ack, strobe, held = track_scene()
    with pytest.raises(waves.MeasureError, match="stop of the clk"):
        testmode.continuous_track(time, VDD, synthetic.clock(time), modes, ack, strobe, held, FRAMES)


def test_missing_frames_fail():
    time, clock, modes, ack, strobe, held = track_scene()
    with pytest.raises(waves.MeasureError, match="four frames"):
        testmode.continuous_track(time, VDD, clock, modes, ack, strobe, held, FRAMES[:2])


# ------------------------------------------------------------------------ run folder

def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError, match="run.log"):
        testmode.measure()


def test_missing_image_fails():
    log = "Circuit: cunning_hold test modes\n./cosim2456: Unable to open input file.\nDoing analysis\n"
    with pytest.raises(waves.MeasureError, match="did not run"):
        testmode.image_loaded(log)
    testmode.image_loaded("Circuit: cunning_hold test modes\nDoing analysis\n")
