# ------------------------------------------------------------------------
# test_transistor_sfdr.py    held records of the agreement bench's run
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import raw, sfdr, transistor_sfdr, waves

TONE = 61 / 128 * 1e8


def plot(third=0.0, periods=sfdr.WARMUP + sfdr.RECORD + 1, track_high=True):
    """Ideal held outputs of a full-scale tone, with a third-order term on the output only."""
    time = synthetic.timebase(periods)
    x = 0.25 * np.sin(2 * np.pi * TONE * time)
    hold_p = synthetic.track_and_hold(time, 0.3 + x)
    hold_n = synthetic.track_and_hold(time, 0.3 - x)
    follower = lambda hold: 1.0 + (hold - 0.3) + third * (hold - 0.3) ** 3
    return raw.Plot("tran", {"time": time, "v(vdd)": np.full_like(time, synthetic.VDD),
                             "v(clk)": synthetic.clock(time, track_high),
                             "v(outp)": follower(hold_p), "v(outn)": follower(hold_n),
                             "v(xdut.hold_p)": hold_p, "v(xdut.hold_n)": hold_n})


# The synthetic sampler's 10 ps grid leaves spurs near -80 dBc, so the
# known answers use a third-order term 28 dB above them.
def test_output_spur_and_clean_hold_node():
    records = transistor_sfdr.held_records(plot(third=0.16))
    assert len(records["out"]) == sfdr.RECORD
    expected = 20 * np.log10(4 / (0.16 * 0.25 ** 2))
    assert waves_sfdr(records["out"]) == pytest.approx(expected, abs=0.3)
    assert waves_sfdr(records["hold"]) > 75


def test_doubled_term_costs_six_db():
    single = waves_sfdr(transistor_sfdr.held_records(plot(third=0.16))["out"])
    double = waves_sfdr(transistor_sfdr.held_records(plot(third=0.32))["out"])
    assert single - double == pytest.approx(6.02, abs=0.3)


def test_short_run_fails():
    with pytest.raises(waves.MeasureError):
        transistor_sfdr.held_records(plot(periods=100))


def test_missing_hold_node_fails():
    vectors = dict(plot().vectors)
    del vectors["v(xdut.hold_n)"]
    with pytest.raises(raw.RawError):
        transistor_sfdr.held_records(raw.Plot("tran", vectors))


def test_harness_loses_only_its_include():
    from measure import ngspice
    text = ngspice.bench_harness()
    assert ".include" not in text.lower()
    assert "xdut" in text and "cloadp" in text


def test_stimulus_is_the_sfdr_bench_own():
    text = transistor_sfdr.stimulus()
    assert "47.65625meg" in text and ".tran 100p 1313n" in text
    assert ".param" not in text.lower() and ".include" not in text.lower()


def test_stimulus_without_its_tone_fails(tmp_path):
    deck = tmp_path / "sfdr.sp"
    deck.write_text("title\nvtrack track_on 0 0\nvhold hold_on 0 0\n.tran 50p 1363n\n")
    with pytest.raises(waves.MeasureError, match="no longer has"):
        transistor_sfdr.stimulus(deck)


def waves_sfdr(record):
    from measure import spectrum
    return spectrum.sfdr_db(record, sfdr.TONE)


def test_high_tone_keeps_the_sfdr_bench_tone_and_is_cut_to_its_holds():
    text = transistor_sfdr.tone_stimulus("high", transistor_sfdr.WARMUP + sfdr.RECORD)
    assert "47.65625meg" in text and "vtrack" in text
    assert text.splitlines()[-1] == ".tran 100p 1317.05n"


def test_low_tone_is_7_of_64_on_a_64_sample_record():
    assert transistor_sfdr.RECORDS["low"] == 64 and transistor_sfdr.TONES["low"] == 7
    text = transistor_sfdr.tone_stimulus("low", 25)
    assert f"{7 / 64 * 100:.4f}meg" in text
    assert text.splitlines()[-1] == ".tran 100p 257.05n"
    assert text.count("0.25") == 2


def test_runs_hold_their_samples():
    for holds in (25, transistor_sfdr.WARMUP + sfdr.RECORD):
        stop = transistor_sfdr.stop_ns(holds) * 1e-9
        last_hold_end = transistor_sfdr.FIRST_FALL + (holds - 1) * transistor_sfdr.PERIOD + 4.9e-9
        assert last_hold_end < stop


def test_unknown_tone_fails(tmp_path):
    with pytest.raises(waves.MeasureError):
        transistor_sfdr.run(tmp_path, "middle")


def test_low_record_is_cut_to_64_samples():
    records = transistor_sfdr.held_records(plot(periods=transistor_sfdr.WARMUP + 64 + 1), record=64)
    assert len(records["out"]) == 64
    with pytest.raises(waves.MeasureError):
        transistor_sfdr.held_records(plot(periods=transistor_sfdr.WARMUP + 60), record=64)
