# ------------------------------------------------------------------------
# test_feedthrough.py    feedthrough of a synthetic held output
# ------------------------------------------------------------------------

import numpy as np
import pytest

import synthetic
from measure import feedthrough, waves


@pytest.mark.parametrize("level_db", [-30.0, -50.0, -56.0, -70.0])
def test_known_feedthrough(level_db):
    time = np.arange(0, 400e-9, 10e-12)
    tone = 0.5 * np.sin(2 * np.pi * feedthrough.FREQUENCY * time + 0.4)
    out = 0.3 + 10 ** (level_db / 20) * 0.5 * np.sin(2 * np.pi * feedthrough.FREQUENCY * time + 1.0)
    out += 1e-3 * np.sin(2 * np.pi * 100e6 * time) - 2e3 * time
    value = feedthrough.feedthrough_db(time, synthetic.clock(time), synthetic.VDD, tone, out)
    assert value == pytest.approx(level_db, abs=0.05)


def test_missing_tone_fails():
    time = np.arange(0, 400e-9, 10e-12)
    with pytest.raises(waves.MeasureError):
        feedthrough.feedthrough_db(time, synthetic.clock(time), synthetic.VDD, 0 * time, 0 * time)


def test_short_record_fails():
    time = np.arange(0, 200e-9, 10e-12)
    tone = 0.5 * np.sin(2 * np.pi * feedthrough.FREQUENCY * time)
    with pytest.raises(waves.MeasureError):
        feedthrough.feedthrough_db(time, synthetic.clock(time), synthetic.VDD, tone, tone)
