# ------------------------------------------------------------------------
# test_pair_startup.py    start-up of both channels' follower bias
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cases import pair_synthetic as synthetic
from measure import pair_startup, raw, waves

LIVE = 600e-6
VDD  = 1.8


def runs(tau_a, tau_b, ramp=1e-6, live=(LIVE, LIVE), stop=10e-6):
    """(operating point, transient) with each channel's follower current rising as 1 - exp(-t/tau) after the ramp."""
    time = np.linspace(0, stop, 20001)
    supply = VDD * np.clip(time / ramp, 0, 1)
    vectors = {"time": time, "v(vddfa)": supply}
    for name, tau, final in (("a", tau_a, live[0]), ("b", tau_b, live[1])):
        current = np.where(time < ramp, 0.0, final * (1 - np.exp(-(time - ramp) / tau)))
        vectors[f"i(vfol{name})"] = -current
    operating = raw.Plot("Operating Point", {"i(vfola)": np.array([-live[0]]), "i(vfolb)": np.array([-live[1]])})
    return operating, raw.Plot("Transient Analysis", vectors)


def measure(tmp_path, monkeypatch, pair_of_runs):
    synthetic.write_raw(tmp_path / "pair_startup_op.raw", pair_of_runs[0])
    synthetic.write_raw(tmp_path / "pair_startup.raw", pair_of_runs[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return pair_startup.measure()


@pytest.mark.parametrize("tau_a, tau_b", [(0.2e-6, 0.3e-6), (0.3e-6, 0.2e-6)])
def test_later_channel_is_taken(tmp_path, monkeypatch, tau_a, tau_b):
    figures = measure(tmp_path, monkeypatch, runs(tau_a, tau_b))
    assert figures["start_a_us"] == pytest.approx(tau_a * 1e6 * np.log(100), abs=0.005)
    assert figures["start_b_us"] == pytest.approx(tau_b * 1e6 * np.log(100), abs=0.005)
    assert figures["start_us"] == pytest.approx(0.3 * np.log(100), abs=0.005)
    assert figures["ramp_end_us"] == pytest.approx(1.0, abs=0.001)


def test_settled_inside_the_ramp_reads_zero(tmp_path, monkeypatch):
    operating, transient = runs(0.2e-6, 0.2e-6, ramp=1e-6)
    transient.vectors["v(vddfa)"] = VDD * np.clip(transient["time"] / 5e-6, 0, 1)
    assert measure(tmp_path, monkeypatch, (operating, transient))["start_us"] == 0.0


def test_channel_never_started_fails_the_limit(tmp_path, monkeypatch):
    operating, transient = runs(0.2e-6, 0.2e-6)
    transient.vectors["i(vfolb)"] = np.full_like(transient["time"], -1e-9)
    assert measure(tmp_path, monkeypatch, (operating, transient))["start_us"] == pytest.approx(10.0)


@pytest.mark.parametrize("live", [(2e-6, LIVE), (LIVE, 2e-6)])
def test_dead_operating_point_fails(tmp_path, monkeypatch, live):
    dead = "a" if live[0] < LIVE else "b"
    with pytest.raises(waves.MeasureError, match=f"channel {dead.upper()}"):
        measure(tmp_path, monkeypatch, runs(0.2e-6, 0.2e-6, live=live))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        pair_startup.measure()


def test_truncated_file_fails(tmp_path, monkeypatch):
    operating, transient = runs(0.2e-6, 0.2e-6)
    synthetic.write_raw(tmp_path / "pair_startup_op.raw", operating)
    path = tmp_path / "pair_startup.raw"
    synthetic.write_raw(path, transient)
    path.write_bytes(path.read_bytes()[:-1000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="truncated"):
        pair_startup.measure()
