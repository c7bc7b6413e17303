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
