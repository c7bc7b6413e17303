# ------------------------------------------------------------------------
# test_agreement.py    model against transistor SFDR error
# ------------------------------------------------------------------------

import pytest

from measure import agreement


@pytest.mark.parametrize("model, transistors", [(60.0, 70.0), (70.0, 60.0)])
def test_error_is_a_magnitude_in_both_orders(model, transistors):
    assert agreement.sfdr_error(model, transistors) == pytest.approx(10.0)


def test_equal_figures_agree():
    assert agreement.sfdr_error(63.7, 63.7) == 0.0


def test_figure_is_the_larger_error_of_the_two_tones():
    assert agreement.worst_error([(68.66, 68.92), (72.69, 76.22)]) == pytest.approx(3.53)
    assert agreement.worst_error([(72.69, 76.22), (68.66, 68.92)]) == pytest.approx(3.53)
    assert agreement.worst_error([(70.0, 68.0), (75.0, 76.0)]) == pytest.approx(2.0)


def test_no_tone_compared_fails():
    from measure import waves
    with pytest.raises(waves.MeasureError):
        agreement.worst_error([])
