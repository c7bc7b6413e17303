# ------------------------------------------------------------------------
# test_startup.py    start-up time and bias loop-gain measurements
# ------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from measure import bias_loop, raw, startup, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIVE = 600e-6
VDD  = 1.8


# ---------------------------------------------------------------- waveforms
def record(ramp, stop=10e-6, points=20001):
    time = np.linspace(0, stop, points)
    supply = VDD * np.clip(time / ramp, 0, 1)
    return time, supply


def exponential(time, begin, tau, final=LIVE):
    return np.where(time < begin, 0.0, final * (1 - np.exp(-(time - begin) / tau)))


# ---------------------------------------------------------------- start_us
def test_clean_start_after_ramp():
    time, supply = record(1e-6)
    current = exponential(time, 1e-6, 0.2e-6)
    expected = 0.2 * np.log(100)
    assert startup.start_us(time, supply, current, LIVE) == pytest.approx(expected, abs=0.005)


def test_late_start():
    time, supply = record(1e-6)
    current = np.interp(time, [0, 3e-6, 3.1e-6, 10e-6], [0, 0, LIVE, LIVE])
    assert startup.start_us(time, supply, current, LIVE) == pytest.approx(2.099, abs=0.005)


def test_start_before_ramp_end_is_zero():
    time, supply = record(5e-6)
    current = exponential(time, 1e-6, 0.2e-6)
    assert startup.start_us(time, supply, current, LIVE) == 0.0


def test_ramp_end_of_long_ramp():
    time, supply = record(50e-6, stop=55e-6)
    assert startup.ramp_end(time, supply) == pytest.approx(50e-6, abs=0.02e-6)


def test_never_starts_fails():
    time, supply = record(1e-6)
    current = np.full_like(time, 1e-9)
    assert startup.start_us(time, supply, current, LIVE) == pytest.approx(10.0)


def test_ends_away_from_live_fails():
    time, supply = record(1e-6)
    current = exponential(time, 1e-6, 0.2e-6, final=0.97 * LIVE)
    assert startup.start_us(time, supply, current, LIVE) > 2.0


def test_settles_inside_band_from_above():
    time, supply = record(1e-6)
    current = LIVE * (1 + 0.5 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.4e-6))
    expected = 0.4 * np.log(50)
    assert startup.start_us(time, supply, current, LIVE) == pytest.approx(expected, abs=0.005)


def test_dead_operating_point_fails():
    plot = raw.Plot("Operating Point", {"i(vfol)": np.array([-2e-6])})
    with pytest.raises(waves.MeasureError):
        startup.live_current(plot)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        startup.measure()


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup_op.raw").write_text("Title: op\nNo. Variables: 2\nNo. Points: 1\nVariables:\n")
    with pytest.raises(raw.RawError):
        startup.measure()


# ---------------------------------------------------------------- loop gain
def test_loop_gain_of_known_loop():
    # VCVS of gain -10 with 1 kohm out into 1 kohm: Tv = Ti = 11 and T = 5
    gain = bias_loop.loop_gain(np.array([1.0]), np.array([-11.0]), np.array([11 / 12]))
    assert gain[0] == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_either_order(order):
    frequency = np.array([1e3, 1e6, 1e9])
    gain = np.array([0.5, 0.25, 0.125])[::order]
    peak, at = bias_loop.peak_db(frequency, gain)
    assert peak == pytest.approx(20 * np.log10(0.5))
    assert at == (1e3 if order == 1 else 1e9)


def test_peak_in_the_middle():
    frequency = np.array([1e3, 1e6, 1e9])
    peak, at = bias_loop.peak_db(frequency, np.array([0.4, -0.9, 0.2]))
    assert peak == pytest.approx(20 * np.log10(0.9))
    assert at == 1e6


def test_open_loop_breaks_xnb_gate():
    text = bias_loop.subcircuit((ROOT / "circuits" / "th_bias.spice").read_text(), "th_bias")
    opened = bias_loop.open_loop(text)
    assert opened.splitlines()[0].split()[-2:] == ["vn", "vnx"]
    assert any(line.split()[:3] == ["xnb", "vgc", "vnx"] for line in opened.splitlines())


def test_open_loop_without_xnb_fails():
    text = bias_loop.subcircuit((ROOT / "circuits" / "th_bias.spice").read_text(), "th_bias")
    with pytest.raises(waves.MeasureError):
        bias_loop.open_loop(text.replace("xnb ", "xnq "))
