# ------------------------------------------------------------------------
# test_forced_hold.py    forced-hold error of synthetic mode changes
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import forced_hold, raw, waves

VDD  = synthetic.VDD
HELD = 0.392

# request, acknowledge and release instants of the bench, in ns
HOLD_REQUESTS = [(84.6, 173.7), (308.9, None)]
HOLD_ACKS     = [(107.05, 197.05), (357.05, None)]
TRACK_ACK     = (252.05, 337.05)


def window(time, start, stop):
    stop = time[-1] + 1 if stop is None else stop * 1e-9
    return (time >= start * 1e-9) & (time < stop)


def plot(error_normal=0.0, error_track=0.0, acks=HOLD_ACKS, requests=HOLD_REQUESTS, track_ack=TRACK_ACK,
         phi_in_hold=False):
    """Waves of the bench with the held value shifted by the given errors in each forced hold.

    In normal mode the output is 10 mV off while tracking and settles for 10 ns
    after each forced-hold entry, so a reading at the wrong phase or too early
    shows up as an error.
    """
    time = np.arange(0, 425e-9, 10e-12)
    clock = synthetic.clock(time)
    tracking = clock > 0
    request = np.zeros_like(time)
    for start, stop in requests:
        request[window(time, start, stop)] = VDD
    ack_hold = np.zeros_like(time)
    ack_track = np.zeros_like(time)
    ack_track[window(time, *track_ack)] = VDD
    phi = np.where(tracking | (ack_track > 0), VDD, 0.0)
    difference = np.where(tracking, HELD + 0.01, HELD)
    for (start, stop), error in zip(acks, (error_normal, error_track)):
        inside = window(time, start, stop)
        ack_hold[inside] = VDD
        if not phi_in_hold:
            phi[inside] = 0.0
        settling = 0.02 * np.exp(-(time - start * 1e-9) / 2e-9)
        difference[inside] = HELD + error + settling[inside]
    return raw.Plot("tran", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock,
                             "v(holdsrc)": request, "v(ack_hold)": ack_hold, "v(ack_track)": ack_track,
                             "v(xdut.phi)": phi, "v(outp)": 0.9 + difference / 2,
                             "v(outn)": 0.9 - difference / 2})


def measure(plot, monkeypatch, tmp_path):
    monkeypatch.setattr(raw, "read", lambda path: plot)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return forced_hold.measure()


@pytest.mark.parametrize("error_normal, error_track, worst", [
    (0.3e-3, 2e-3, 2.0), (2e-3, 0.3e-3, 2.0), (0.3e-3, -3.94e-3, 3.94), (-1.5e-3, 0.7e-3, 1.5)])
def test_larger_entry_is_taken(monkeypatch, tmp_path, error_normal, error_track, worst):
    figures = measure(plot(error_normal, error_track), monkeypatch, tmp_path)
    assert figures["error_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["from_normal_mv"] == pytest.approx(error_normal * 1e3, abs=1e-6)
    assert figures["from_track_mv"] == pytest.approx(error_track * 1e3, abs=1e-6)
    assert figures["normal_held_v"] == pytest.approx(HELD, abs=1e-9)


def test_unshifted_hold_reads_zero(monkeypatch, tmp_path):
    assert measure(plot(), monkeypatch, tmp_path)["error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_hold_never_entered_fails(monkeypatch, tmp_path):
    with pytest.raises(waves.MeasureError, match="not entered"):
        measure(plot(acks=[(107.05, 197.05)]), monkeypatch, tmp_path)


def test_switch_still_clocked_fails(monkeypatch, tmp_path):
    with pytest.raises(waves.MeasureError, match="phi rose"):
        measure(plot(phi_in_hold=True), monkeypatch, tmp_path)


def test_request_in_warm_up_fails(monkeypatch, tmp_path):
    requests = [(24.6, 173.7), (308.9, None)]
    with pytest.raises(waves.MeasureError, match="no normal sample"):
        measure(plot(requests=requests), monkeypatch, tmp_path)


def test_no_continuous_track_fails(monkeypatch, tmp_path):
    with pytest.raises(waves.MeasureError, match="continuous track"):
        measure(plot(track_ack=(0, 0)), monkeypatch, tmp_path)


def test_short_hold_fails(monkeypatch, tmp_path):
    acks = [(107.05, 197.05), (400.05, None)]
    with pytest.raises(waves.MeasureError, match="too short"):
        measure(plot(acks=acks), monkeypatch, tmp_path)


def test_missing_node_fails(monkeypatch, tmp_path):
    waves_without_phi = plot()
    del waves_without_phi.vectors["v(xdut.phi)"]
    with pytest.raises(raw.RawError, match="xdut.phi"):
        measure(waves_without_phi, monkeypatch, tmp_path)


def test_missing_and_garbled_files_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        forced_hold.measure()
    (tmp_path / "forced_hold.raw").write_bytes(b"Title: forced hold\nNo. Variables: 2\nNo. Points: x\nBinary:\n")
    with pytest.raises(raw.RawError):
        forced_hold.measure()


def test_main_exits_non_zero_on_failure(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        waves.main(forced_hold.measure)
    assert exit_info.value.code == 1
