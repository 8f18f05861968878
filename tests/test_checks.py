# ------------------------------------------------------------------------------
# test_checks.py            shared input checks of the measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import checks  # noqa: E402


class OwnError(ValueError):
    pass


def test_good_inputs_pass_through():
    assert checks.number("x", 3) == 3.0
    assert checks.positive("x", 0.5) == 0.5
    assert np.array_equal(checks.vector("v", [1, 2, 3], 3), [1.0, 2.0, 3.0])
    assert np.array_equal(checks.time_axis([0.0, 1e-12, 3e-12]), [0.0, 1e-12, 3e-12])


@pytest.mark.parametrize("value", [None, True, "1", float("nan"), float("inf")])
def test_bad_numbers_raise_the_given_class(value):
    with pytest.raises(OwnError):
        checks.number("x", value, OwnError)


@pytest.mark.parametrize("value", [0, -1e-12])
def test_positive_refuses_zero_and_negative(value):
    with pytest.raises(ValueError):
        checks.positive("x", value)


@pytest.mark.parametrize("value", [None, "0 1 2", b"012", {"a": 1}, [], [[1, 2]], ["a", "b"], [1, np.nan]])
def test_missing_or_garbled_vectors_fail(value):
    with pytest.raises(OwnError):
        checks.vector("v", value, error=OwnError)


def test_vector_length_is_held():
    with pytest.raises(ValueError, match="3 points"):
        checks.vector("v", [1, 2, 3], 4)


@pytest.mark.parametrize("value", [[0.0], [0.0, 0.0], [0.0, 2e-12, 1e-12]])
def test_time_must_rise(value):
    with pytest.raises(OwnError):
        checks.time_axis(value, OwnError)
