import numpy as np
import pytest

from redac import fit


def test_best_line_removes_gain_and_offset():
    x = np.arange(16.0)
    bow = np.array([0.0] * 7 + [3.0] + [0.0] * 8)
    error = fit.best_line_error(x, 2.5 * x - 7.0 + bow)
    assert error[7] == pytest.approx(3.0 * (1 - 1 / 16) - 3.0 * (7 - 7.5) ** 2 / np.sum((x - 7.5) ** 2), abs=1e-9)
    assert fit.worst(fit.best_line_error(x, 2.5 * x - 7.0)) < 1e-9


def test_endpoint_error_known_bow():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = 2.0 * x + np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert fit.endpoint_error(x, y) == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0])


def test_endpoint_error_keeps_input_order():
    x = np.array([4.0, 0.0, 2.0])
    y = np.array([8.0, 0.0, 5.0])
    assert fit.endpoint_error(x, y) == pytest.approx([0.0, 0.0, 1.0])


def test_endpoint_error_sign():
    x = np.arange(5.0)
    assert fit.endpoint_error(x, x - np.array([0, 0, 1.0, 0, 0]))[2] == pytest.approx(-1.0)


def test_worst_takes_magnitude_in_both_orders():
    assert fit.worst([0.3, -0.9, 0.5]) == pytest.approx(0.9)
    assert fit.worst([0.5, -0.9, 0.3][::-1]) == pytest.approx(0.9)
    assert fit.worst([0.9, -0.3]) == fit.worst([-0.3, 0.9]) == pytest.approx(0.9)


def test_second_difference_sign():
    assert fit.second_difference(1.0, 2.0, 3.5) == pytest.approx(0.5)
    assert fit.second_difference(3.5, 2.0, 1.0) == pytest.approx(0.5)
    assert fit.second_difference(1.0, 2.5, 3.0) == pytest.approx(-1.0)


@pytest.mark.parametrize("x, y", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0]),
])
def test_bad_fit_input_fails(x, y):
    with pytest.raises(ValueError):
        fit.best_line_error(x, y)
    with pytest.raises(ValueError):
        fit.endpoint_error(x, y)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        fit.worst([])
    with pytest.raises(ValueError):
        fit.worst([0.1, float("inf")])
