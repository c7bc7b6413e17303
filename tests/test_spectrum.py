# ------------------------------------------------------------------------
# test_spectrum.py    SFDR of synthetic coherent records
# ------------------------------------------------------------------------

import numpy as np
import pytest

from measure import spectrum, waves

N, TONE = 128, 61


def record(spurs):
    """A full-scale tone at bin 61 with spurs given as {bin: level in dBc}."""
    k = np.arange(N)
    x = 0.5 * np.sin(2 * np.pi * TONE * k / N + 0.3)
    for index, dbc in spurs.items():
        x += 0.5 * 10 ** (dbc / 20) * np.sin(2 * np.pi * index * k / N + 1.1)
    return x


@pytest.mark.parametrize("dbc", [-40.0, -54.0, -60.0, -72.5])
def test_single_spur(dbc):
    assert spectrum.sfdr_db(record({55: dbc}), TONE) == pytest.approx(-dbc, abs=0.01)


def test_largest_spur_wins_in_either_order():
    first = spectrum.sfdr_db(record({55: -58.0, 10: -66.0}), TONE)
    second = spectrum.sfdr_db(record({55: -66.0, 10: -58.0}), TONE)
    assert first == pytest.approx(58.0, abs=0.01)
    assert second == pytest.approx(58.0, abs=0.01)
    assert spectrum.worst_spur_bin(record({55: -58.0, 10: -66.0}), TONE) == 55
    assert spectrum.worst_spur_bin(record({55: -66.0, 10: -58.0}), TONE) == 10


def test_factor_of_two_in_spur_is_seen():
    assert spectrum.sfdr_db(record({55: -60.0 + 20 * np.log10(2)}), TONE) == pytest.approx(60 - 6.02, abs=0.01)


def test_dc_is_ignored():
    assert spectrum.sfdr_db(record({55: -60.0}) + 0.3, TONE) == pytest.approx(60.0, abs=0.01)


def test_spur_at_nyquist_counts():
    assert spectrum.sfdr_db(record({64: -50.0}), TONE) == pytest.approx(50.0 - 10 * np.log10(2) - 20 * np.log10(np.sin(1.1)), abs=0.01)


def test_tone_not_largest_fails():
    x = record({}) * 1e-3 + np.sin(2 * np.pi * 20 * np.arange(N) / N)
    with pytest.raises(waves.MeasureError):
        spectrum.sfdr_db(x, TONE)


def test_short_record_fails():
    with pytest.raises(waves.MeasureError):
        spectrum.sfdr_db(record({})[:8], 3)
