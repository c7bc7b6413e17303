# ------------------------------------------------------------------------
# test_instant.py    sampling instant of a synthetic track-and-hold
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import instant, raw, waves

VDD    = 1.8
PERIOD = 10e-9
FALL   = 7.05e-9
OMEGA  = 2 * np.pi * instant.FREQUENCY


def tone(time, frequency=instant.FREQUENCY):
    """Differential source, 0.5 V amplitude, rising through zero at the first falling clk edge."""
    return np.where(time >= FALL, 0.5 * np.sin(2 * np.pi * frequency * (time - FALL)), 0.0)


def held_at(edges, delay, gain=0.93, offset=0.012):
    return offset + gain * 0.5 * np.sin(OMEGA * (edges + delay - FALL))


# ---------------------------------------------------------------- fit alone

@pytest.mark.parametrize("delay", [37e-12, -215e-12, 480e-12])
def test_instant_is_recovered(delay):
    edges = FALL + PERIOD * np.arange(4, 8)
    seconds, amplitude = instant.instant(edges, held_at(edges, delay), FALL)
    assert seconds == pytest.approx(delay, abs=1e-15)
    assert amplitude == pytest.approx(0.93 * 0.5, rel=1e-9)


def test_gain_and_offset_cancel():
    edges = FALL + PERIOD * np.arange(4, 8)
    one, _ = instant.instant(edges, held_at(edges, 120e-12, gain=0.5, offset=-0.3), FALL)
    two, _ = instant.instant(edges, held_at(edges, 120e-12, gain=1.0, offset=0.2), FALL)
    assert one == pytest.approx(120e-12, abs=1e-15)
    assert two == pytest.approx(120e-12, abs=1e-15)


def test_twice_the_delay_reads_twice():
    edges = FALL + PERIOD * np.arange(4, 8)
    single, _ = instant.instant(edges, held_at(edges, 60e-12), FALL)
    double, _ = instant.instant(edges, held_at(edges, 120e-12), FALL)
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_inverted_output_fails():
    edges = FALL + PERIOD * np.arange(4, 8)
    with pytest.raises(waves.MeasureError, match="falling edges"):
        instant.instant(edges, -held_at(edges, 50e-12), FALL)


def test_rising_edge_samples_fail():
    edges = FALL + PERIOD * np.arange(4, 8)
    with pytest.raises(waves.MeasureError, match="falling edges"):
        instant.instant(edges, held_at(edges - PERIOD / 2, 0.0), FALL)


def test_edges_on_zero_crossings_only_fail():
    edges = FALL + PERIOD * np.array([4, 6, 8, 10])
    with pytest.raises(waves.MeasureError, match="span"):
        instant.instant(edges, held_at(edges, 50e-12), FALL)


def test_flat_output_fails():
    edges = FALL + PERIOD * np.arange(4, 8)
    with pytest.raises(waves.MeasureError, match="too small"):
        instant.instant(edges, np.full(4, 0.01), FALL)


# ---------------------------------------------------------------- whole run from a raw file

def clock(time):
    """100 MHz, 100 ps edges, falling through half the supply at FALL + k PERIOD."""
    phase = np.mod(time - (FALL - PERIOD / 2), PERIOD)
    ramp = 0.1e-9
    level = np.interp(phase, [0, ramp, PERIOD / 2, PERIOD / 2 + ramp, PERIOD], [0, 1, 1, 0, 0])
    return VDD * level


def held_output(time, delay, gain=0.93):
    """Follows the delayed tone while the clock is high and holds it at each falling edge."""
    edges = waves.crossings(time, clock(time), VDD / 2, False)
    out = gain * tone(time + delay)
    for edge in edges:
        following = edge + PERIOD / 2 - 0.05e-9
        hold = (time >= edge) & (time < following)
        out[hold] = gain * tone(np.array([edge + delay]))[0]
    return out


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, delay, frequency=instant.FREQUENCY, stop=82.5e-9):
    time = np.arange(0, stop, 5e-12)
    difference = held_output(time, delay)
    source = tone(time, frequency)
    write_raw(tmp_path / "instant.raw", {
        "time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock(time),
        "v(sourcep)": 0.3 + source / 2, "v(sourcen)": 0.3 - source / 2,
        "v(outp)": 1.0 + difference / 2, "v(outn)": 1.0 - difference / 2})


@pytest.mark.parametrize("delay", [45e-12, -160e-12])
def test_run_reads_its_instant(tmp_path, monkeypatch, delay):
    run(tmp_path, delay)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = instant.measure()
    assert figures["instant_ps"] == pytest.approx(delay * 1e12, abs=0.05)
    assert figures["amplitude_v"] == pytest.approx(0.93 * 0.5, rel=1e-3)


def test_other_tone_frequency_fails(tmp_path, monkeypatch):
    run(tmp_path, 0.0, frequency=instant.FREQUENCY * 1.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError, match="zero crossings"):
        instant.measure()


def test_short_run_fails(tmp_path, monkeypatch):
    run(tmp_path, 0.0, stop=72.5e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasureError, match="hold phases"):
        instant.measure()


def test_truncated_raw_fails(tmp_path, monkeypatch):
    run(tmp_path, 0.0)
    data = (tmp_path / "instant.raw").read_bytes()
    (tmp_path / "instant.raw").write_bytes(data[: len(data) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError, match="truncated"):
        instant.measure()


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(raw.RawError):
        instant.measure()
