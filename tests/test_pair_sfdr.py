# ------------------------------------------------------------------------
# test_pair_sfdr.py    interleaved SFDR and power of synthetic pairs
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cases import pair_synthetic as synthetic
from measure import pair_sfdr, pair_waves, raw, waves

FIN  = 61 / 128 * 100e6
STOP = 1333e-9


def pair(**keywords):
    return synthetic.Pair(synthetic.tone(FIN), **keywords)


def supply_current(time):
    """1.0 mA on average, with a ripple at the clock rate."""
    return -(1.0e-3 + 0.6e-3 * np.sin(2 * np.pi * time / synthetic.PERIOD))


def run(tmp_path, monkeypatch, device, swap=False, stop=STOP):
    synthetic.write_raw(tmp_path / "pair_sfdr.raw", device.plot(stop, supply_current, swap=swap))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return pair_sfdr.measure()


# ---------------------------------------------------------------- image and fs/2
@pytest.mark.parametrize("first", [0, 1])
def test_skew_image(tmp_path, monkeypatch, first):
    # image of a skew Dt: pi fin Dt of the tone, -58.43 dBc for 8 ps
    figures = run(tmp_path, monkeypatch, pair(instant=(0.4e-9, 0.408e-9), first=first))
    assert figures["image_dbc"] == pytest.approx(20 * np.log10(np.pi * FIN * 8e-12), abs=0.05)
    assert figures["spur_bin"] == pair_sfdr.IMAGE
    assert figures["sfdr_db"] == pytest.approx(58.43, abs=0.05)
    assert figures["fs2_dbc"] < -150


def test_gain_image(tmp_path, monkeypatch):
    # a gain difference of 0.2 % puts the image at half of it, -60 dBc
    figures = run(tmp_path, monkeypatch, pair(gain=(0.96 * 1.001, 0.96 * 0.999)))
    assert figures["image_dbc"] == pytest.approx(20 * np.log10(0.001), abs=0.05)


def test_offset_tone_at_fs2(tmp_path, monkeypatch):
    # 4.5 mV of offset difference alternates by 2.25 mV, whose power is twice a
    # sine's of that amplitude
    figures = run(tmp_path, monkeypatch, pair(offset=(2.25e-3, -2.25e-3)))
    expected = 10 * np.log10(2.25e-3 ** 2 / (0.96 * 0.5) ** 2 * 2)
    assert figures["fs2_dbc"] == pytest.approx(expected, abs=0.02)
    assert figures["sfdr_db"] == pytest.approx(-expected, abs=0.02)
    assert figures["spur_bin"] == pair_sfdr.NYQUIST
    assert figures["sfdr_no_fs2_db"] > 150


@pytest.mark.parametrize("offset, skew", [(4.5e-3, 2e-12), (1e-3, 12e-12)])
def test_fs2_left_out_only_in_its_own_figure(tmp_path, monkeypatch, offset, skew):
    figures = run(tmp_path, monkeypatch, pair(offset=(offset, 0.0), instant=(0.4e-9, 0.4e-9 + skew)))
    image = -20 * np.log10(np.pi * FIN * skew)
    fs2 = -10 * np.log10((offset / 2) ** 2 / (0.96 * 0.5) ** 2 * 2)
    assert figures["sfdr_no_fs2_db"] == pytest.approx(image, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(min(image, fs2), abs=0.05)


# ---------------------------------------------------------------- power
def test_power_of_known_current(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, pair())["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_power_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waves.MeasureError, match="outside"):
        pair_sfdr.power_mw(time, -np.ones_like(time), 1.8, 0.5e-6, 1.5e-6)


# ---------------------------------------------------------------- channels
def test_swapped_channels_fail(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="newest_b"):
        run(tmp_path, monkeypatch, pair(), swap=True)


def test_channel_sampling_twice_fails():
    with pytest.raises(waves.MeasureError, match="twice"):
        pair_waves.check_alternate(np.array([0, 1, 1, 0]), np.arange(4) * 1e-8)


def test_reads_at_end_of_hold(tmp_path, monkeypatch):
    # an output settling with 1 ns in hold reads its final value 15 ns later
    figures = run(tmp_path, monkeypatch, pair(instant=(0.4e-9, 0.408e-9), settle=1e-9))
    assert figures["image_dbc"] == pytest.approx(20 * np.log10(np.pi * FIN * 8e-12), abs=0.05)


def test_amplitude(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, pair())["amplitude_v"] == pytest.approx(0.48, rel=1e-4)


# ---------------------------------------------------------------- broken runs
def test_short_record_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="short of"):
        run(tmp_path, monkeypatch, pair(), stop=1000e-9)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        pair_sfdr.measure()


def test_truncated_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "pair_sfdr.raw"
    synthetic.write_raw(path, pair().plot(STOP, supply_current))
    path.write_bytes(path.read_bytes()[:-4000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="truncated"):
        pair_sfdr.measure()


def test_missing_supply_current_fails(tmp_path, monkeypatch):
    synthetic.write_raw(tmp_path / "pair_sfdr.raw", pair().plot(STOP))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="vsup"):
        pair_sfdr.measure()


def test_main_exits_non_zero_on_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        waves.main(pair_sfdr.measure)
    assert exit_info.value.code == 1
