# ------------------------------------------------------------------------
# test_pair_waves.py    sampling edges and channels of synthetic pairs
# ------------------------------------------------------------------------

import numpy as np
import pytest

from cases import pair_synthetic as synthetic
from measure import pair_waves, waves

FIN  = 61 / 128 * 100e6
STOP = 103e-9


def pair(**keywords):
    return synthetic.Pair(synthetic.tone(FIN), **keywords)


@pytest.mark.parametrize("first", [0, 1])
def test_edges_channels_and_reads(first):
    run = pair(first=first).plot(STOP)
    instants, channels, reads, starts = pair_waves.sampling_edges(
        run["time"], run["v(clk)"], run["v(newest_b)"], synthetic.VDD)
    expected = synthetic.falling_edges(run["time"])[:len(instants)]
    assert len(instants) == 9
    assert instants == pytest.approx(expected, abs=1e-13)
    assert list(channels) == [(index + first) % 2 for index in range(9)]
    assert reads == pytest.approx(expected + 1.5 * synthetic.PERIOD - pair_waves.GUARD, abs=1e-13)
    assert starts == pytest.approx(expected - synthetic.PERIOD / 2, abs=1e-13)


def test_held_values_are_each_channels_own():
    device = pair(instant=(0.3e-9, 0.5e-9), offset=(0.01, -0.02))
    instants, channels, values = pair_waves.interleaved(device.plot(STOP), 0)
    source = synthetic.tone(FIN)
    for instant, channel, value in zip(instants, channels, values):
        expected = 0.96 * source(instant + device.instant[channel]) + device.offset[channel]
        assert value == pytest.approx(expected, abs=1e-12)


def test_swapped_newest_b_fails():
    with pytest.raises(waves.MeasureError, match="newest_b"):
        pair_waves.interleaved(pair().plot(STOP, swap=True), 0)


def test_stalled_start_is_left_to_the_warm_up():
    run = pair(stall=1).plot(STOP)
    with pytest.raises(waves.MeasureError, match="twice running"):
        pair_waves.interleaved(run, 0)
    instants, channels, _ = pair_waves.interleaved(run, 2)
    assert list(channels) == [0, 1, 0, 1, 0, 1, 0]


def test_still_outputs_fail():
    run = pair().plot(STOP)
    for name in ("v(outpa)", "v(outna)", "v(outpb)", "v(outnb)"):
        run.vectors[name] = np.full_like(run["time"], 0.9)
    with pytest.raises(waves.MeasureError, match="neither channel moves"):
        pair_waves.interleaved(run, 0)


def test_warm_up_longer_than_the_record_fails():
    with pytest.raises(waves.MeasureError, match="warm-up"):
        pair_waves.interleaved(pair().plot(STOP), 20)
