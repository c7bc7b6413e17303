# ------------------------------------------------------------------------
# test_pair_forced_hold.py    forced-hold error of a synthetic pair
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cases import pair_synthetic as synthetic
from measure import pair_forced_hold, raw, waves

VDD    = synthetic.VDD
PERIOD = synthetic.PERIOD
HELD   = {"a": 0.3844, "b": 0.3846}
STOP   = 503e-9

# the bench's schedule: hold requests, and for each forced hold its entry and
# leaving edge; continuous track from its set edge to its last edge
REQUESTS  = [74.6e-9, 154.6e-9, 274.6e-9, 414.6e-9]
HOLDS     = [(9, 14), (17, 22), (32, 36), (46, None)]
TRACKS    = [(25, 29), (40, 43)]
ADVANCING = [*range(0, 10), *range(15, 18), 23, 24, *range(29, 33), *range(37, 40), *range(43, 47)]


def edge(index):
    return synthetic.RISE + PERIOD / 2 + synthetic.RAMP / 2 + index * PERIOD


def window(time, start, stop):
    return (time >= start) & (time < (stop if stop is not None else time[-1] + 1))


def plot(errors=None, advancing=ADVANCING, holds=HOLDS, requests=REQUESTS, phi_in_hold=False):
    """Waves of the bench, each channel's held value shifted by errors[(entry number, channel)] in forced hold.

    While a channel tracks its output sits 10 mV off, and it settles for a few
    ns after each forced-hold entry, so a reading at the wrong phase or too
    early shows up as an error. phi_in_hold lets both switches track once more
    after each entry.
    """
    errors = errors or {}
    time = synthetic.timebase(STOP)
    clock = synthetic.clock(time)
    newest_b = np.zeros_like(time)
    phi = {"a": np.zeros_like(time), "b": np.zeros_like(time)}
    for count, index in enumerate(advancing, start=1):
        newer = "b" if count % 2 == 0 else "a"
        newest_b[time >= edge(index) + synthetic.TOGGLE] = VDD if newer == "b" else 0.0
        phi[newer][window(time, edge(index) - PERIOD / 2 + synthetic.TOGGLE, edge(index))] = VDD
    ack_track = np.zeros_like(time)
    for start, stop in TRACKS:
        ack_track[window(time, edge(start) + 0.5e-9, edge(stop) + 0.5e-9)] = VDD
        for name in phi:
            phi[name][window(time, edge(start) + PERIOD / 2 + synthetic.TOGGLE, edge(stop))] = VDD
    request = np.zeros_like(time)
    for number, moment in enumerate(requests):
        following = requests[number + 1:]
        request[window(time, moment, following[0] - 30e-9 if following else None)] = VDD
    ack_hold = np.zeros_like(time)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock, "v(newest_b)": newest_b,
               "v(holdsrc)": request, "v(ack_track)": ack_track}
    outputs = {name: np.where(phi[name] > 0, HELD[name] + 0.01, HELD[name]) for name in phi}
    for number, (entry, leave) in enumerate(holds):
        inside = window(time, edge(entry) + 0.5e-9, None if leave is None else edge(leave) + 0.5e-9)
        ack_hold[inside] = VDD
        for name in phi:
            phi[name][inside] = 0.0
            if phi_in_hold:
                phi[name][window(time, edge(entry) + PERIOD / 2 + synthetic.TOGGLE, edge(entry) + PERIOD)] = VDD
            settling = 0.02 * np.exp(-(time[inside] - edge(entry)) / 2e-9)
            outputs[name][inside] = HELD[name] + errors.get((number, name), 0.0) + settling
    vectors["v(ack_hold)"] = ack_hold
    for name in phi:
        vectors[f"v(xdut.phi_{name})"] = phi[name]
        vectors[f"v(outp{name})"] = 0.9 + outputs[name] / 2
        vectors[f"v(outn{name})"] = 0.9 - outputs[name] / 2
    return raw.Plot("Transient Analysis", vectors)


def measure(tmp_path, monkeypatch, waves_of_run):
    synthetic.write_raw(tmp_path / "pair_forced_hold.raw", waves_of_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return pair_forced_hold.measure()


# ---------------------------------------------------------------- known errors
def test_unshifted_holds_read_zero(tmp_path, monkeypatch):
    figures = measure(tmp_path, monkeypatch, plot())
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["normal_a_v"] == pytest.approx(HELD["a"], abs=1e-9)
    assert figures["normal_b_v"] == pytest.approx(HELD["b"], abs=1e-9)


@pytest.mark.parametrize("errors, worst, normal, track, a, b", [
    ({(0, "a"): 0.3e-3, (1, "b"): -0.5e-3, (2, "a"): 0.9e-3, (3, "b"): 0.2e-3}, 0.9, -0.5, 0.9, 0.9, -0.5),
    ({(0, "b"): 1.2e-3, (1, "a"): -0.5e-3, (2, "b"): 0.1e-3, (3, "a"): -0.7e-3}, 1.2, 1.2, -0.7, -0.7, 1.2),
    ({(1, "a"): -2e-3, (3, "b"): 1.5e-3}, 2.0, -2.0, 1.5, -2.0, 1.5)])
def test_larger_error_is_taken(tmp_path, monkeypatch, errors, worst, normal, track, a, b):
    figures = measure(tmp_path, monkeypatch, plot(errors))
    assert figures["error_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["from_normal_mv"] == pytest.approx(normal, abs=1e-6)
    assert figures["from_track_mv"] == pytest.approx(track, abs=1e-6)
    assert figures["error_a_mv"] == pytest.approx(a, abs=1e-6)
    assert figures["error_b_mv"] == pytest.approx(b, abs=1e-6)


def test_flop_states_of_the_entries():
    found, _ = pair_forced_hold.errors(plot())
    states = [(from_track, state) for from_track, state, name, _ in found if name == "a"]
    assert states == [(False, True), (False, False), (True, False), (True, True)]


# ---------------------------------------------------------------- wrong runs
def test_one_flop_state_missing_fails(tmp_path, monkeypatch):
    advancing = [index for index in ADVANCING if index != 37]
    with pytest.raises(waves.MeasureError, match="continuous track with newest_b"):
        measure(tmp_path, monkeypatch, plot(advancing=advancing))


def test_flop_toggling_in_hold_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="newest_b changes"):
        measure(tmp_path, monkeypatch, plot(advancing=sorted(ADVANCING + [12])))


def test_switch_clocked_in_hold_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="phi rose"):
        measure(tmp_path, monkeypatch, plot(phi_in_hold=True))


def test_request_before_both_normal_samples_fails(tmp_path, monkeypatch):
    requests = [64.6e-9] + REQUESTS[1:]
    with pytest.raises(waves.MeasureError, match="no normal sample"):
        measure(tmp_path, monkeypatch, plot(requests=requests))


def test_hold_never_entered_fails(tmp_path, monkeypatch):
    with pytest.raises(waves.MeasureError, match="not entered"):
        measure(tmp_path, monkeypatch, plot(holds=HOLDS[:3]))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        pair_forced_hold.measure()


def test_truncated_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "pair_forced_hold.raw"
    synthetic.write_raw(path, plot())
    path.write_bytes(path.read_bytes()[:-2000])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="truncated"):
        pair_forced_hold.measure()
