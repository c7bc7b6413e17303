# ------------------------------------------------------------------------
# test_pair_mismatch.py    skew, gain and offset fits of synthetic pairs
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cases import pair_synthetic as synthetic
from measure import pair_mismatch, raw, waves

STOP = 153e-9


def pair(frequency=pair_mismatch.FREQUENCY, **keywords):
    return synthetic.Pair(synthetic.tone(frequency, phase=1.1), **keywords)


def run(tmp_path, monkeypatch, device, swap=False, stop=STOP):
    synthetic.write_raw(tmp_path / "pair_mismatch.raw", device.plot(stop, swap=swap))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return pair_mismatch.measure()


# ---------------------------------------------------------------- known answers
@pytest.mark.parametrize("first", [0, 1])
@pytest.mark.parametrize("instants, gains, offsets", [
    ((0.350e-9, 0.355e-9), (0.96 * 1.001, 0.96 * 0.999), (3e-3, -1e-3)),
    ((0.362e-9, 0.350e-9), (0.95, 0.96), (-2e-3, 0.5e-3))])
def test_differences(tmp_path, monkeypatch, first, instants, gains, offsets):
    figures = run(tmp_path, monkeypatch, pair(instant=instants, gain=gains, offset=offsets, first=first))
    assert figures["skew_ps"] == pytest.approx((instants[0] - instants[1]) * 1e12, abs=0.01)
    assert figures["gain_pct"] == pytest.approx((gains[0] - gains[1]) / np.mean(gains) * 100, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx((offsets[0] - offsets[1]) * 1e3, abs=1e-4)
    assert figures["instant_a_ps"] == pytest.approx(instants[0] * 1e12, abs=0.01)
    assert figures["instant_b_ps"] == pytest.approx(instants[1] * 1e12, abs=0.01)
    assert figures["gain_a"] == pytest.approx(gains[0], rel=1e-6)


def test_settling_output_reads_its_final_value(tmp_path, monkeypatch):
    figures = run(tmp_path, monkeypatch, pair(instant=(0.35e-9, 0.37e-9), settle=1e-9))
    assert figures["skew_ps"] == pytest.approx(-20.0, abs=0.01)


def test_harmonics_leave_skew(tmp_path, monkeypatch):
    # six phases a channel keep the second and third harmonics out of the fit
    def distorted(x):
        return x + 0.02 * x ** 2 - 0.04 * x ** 3

    device = pair(instant=(0.35e-9, 0.36e-9), shape=distorted)
    assert run(tmp_path, monkeypatch, device)["skew_ps"] == pytest.approx(-10.0, abs=0.05)


# ---------------------------------------------------------------- wrong runs
def test_swapped_channels_fail(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="newest_b"):
        run(tmp_path, monkeypatch, pair(), swap=True)


def test_samples_of_the_other_channel_fail():
    time = np.arange(6) * 20e-9
    values = 0.48 * np.sin(2 * np.pi * pair_mismatch.FREQUENCY * (time + 10e-9) + 0.3)
    with pytest.raises(waves.MeasureError, match="not its own"):
        pair_mismatch.channel_fit(time, values, 0.5, 0.3)


def test_wrong_tone_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="sine"):
        run(tmp_path, monkeypatch, pair(frequency=47.65625e6))


def test_short_run_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="short of"):
        run(tmp_path, monkeypatch, pair(), stop=140e-9)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        pair_mismatch.measure()


def test_truncated_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "pair_mismatch.raw"
    synthetic.write_raw(path, pair().plot(STOP))
    path.write_bytes(path.read_bytes()[:-800])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="truncated"):
        pair_mismatch.measure()
