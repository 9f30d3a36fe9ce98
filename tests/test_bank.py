# ------------------------------------------------------------------------------
# test_bank.py  Bank step and DNL against made-up centre tables
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from bucina import measure
from bucina.measure import MeasurementError

CODES = np.arange(32)


def even_centres(step=20e6, top=5.6e9):
    return top - step * CODES


def test_even_steps_have_no_dnl():
    step_max, mean, dnl = measure.bank_linearity(CODES, even_centres())
    assert step_max == pytest.approx(20e6)
    assert mean == pytest.approx(20e6)
    assert dnl == pytest.approx(0, abs=1e-9)


def test_one_wide_step_sets_step_and_dnl():
    centres = even_centres()
    centres[16:] -= 10e6
    step_max, mean, dnl = measure.bank_linearity(CODES, centres)
    steps = (centres[:-1] - centres[1:])[(centres[:-1] <= 5.4e9) & (centres[1:] >= 5.1e9)]
    assert step_max == pytest.approx(30e6)
    assert mean == pytest.approx(np.mean(steps))
    assert dnl == pytest.approx(30e6 / np.mean(steps) - 1)


def test_narrow_step_counts_as_negative_dnl():
    centres = even_centres()
    centres[16:] += 15e6
    step_max, mean, dnl = measure.bank_linearity(CODES, centres)
    assert step_max == pytest.approx(20e6)
    assert dnl == pytest.approx(1 - 5e6 / mean)


def test_only_steps_inside_the_window_count():
    centres = even_centres()
    centres[0] += 100e6
    step_max, _, _ = measure.bank_linearity(CODES, centres)
    assert step_max == pytest.approx(20e6)


def test_rising_centres_fail():
    with pytest.raises(MeasurementError):
        measure.bank_linearity(CODES, even_centres()[::-1])


@pytest.mark.parametrize("codes, centres", [
    (None, even_centres()),
    (CODES, None),
    (CODES[:-1], even_centres()),
    (CODES * 2, even_centres()),
    (CODES, np.full(32, np.nan)),
    (CODES, even_centres() + 2e9),
])
def test_garbled_tables_fail(codes, centres):
    with pytest.raises(MeasurementError):
        measure.bank_linearity(codes, centres)
