import math

import pytest

from alevolt.hooke_jeeves import SearchError, minimise


def test_shifted_quadratic():
    result = minimise(lambda x: (x[0] - 0.3) ** 2 + 4 * (x[1] + 0.7) ** 2, (0.0, 0.0), [(-2, 2), (-2, 2)],
                      0.5, 1e-6, 2000)
    assert result.point == pytest.approx((0.3, -0.7), abs=1e-5)
    assert result.evaluations <= 2000


def test_rosenbrock():
    def rosenbrock(x):
        return 100 * (x[1] - x[0] ** 2) ** 2 + (1 - x[0]) ** 2
    result = minimise(rosenbrock, (-1.2, 1.0), [(-2, 2), (-2, 2)], 0.5, 1e-7, 20000)
    assert result.point == pytest.approx((1.0, 1.0), abs=1e-3)


def test_bounds_hold_and_the_minimum_on_a_bound_is_found():
    seen = []

    def tracked(x):
        seen.append(tuple(x))
        return (x[0] - 5) ** 2 + x[1] ** 2

    result = minimise(tracked, (0.0, 0.5), [(-1, 1), (-1, 1)], 0.4, 1e-6, 500)
    assert all(-1 <= a <= 1 and -1 <= b <= 1 for a, b in seen)
    assert result.point == pytest.approx((1.0, 0.0), abs=1e-5)


def test_count_of_evaluations_is_a_limit():
    calls = []
    minimise(lambda x: calls.append(1) or (x[0] - 0.123) ** 2, (0.9,), [(-1, 1)], 0.5, 1e-12, 25)
    assert len(calls) == 25


@pytest.mark.parametrize("value", [math.nan, "raise"])
def test_a_failed_evaluation_is_an_error(value):
    def broken(x):
        if x[0] < 0.5:
            if value == "raise":
                raise ValueError("no figure")
            return value
        return x[0]
    with pytest.raises(SearchError):
        minimise(broken, (0.8,), [(0, 1)], 0.2, 1e-3, 100)


def test_start_outside_its_bounds_fails():
    with pytest.raises(SearchError, match="within"):
        minimise(lambda x: x[0], (2.0,), [(0, 1)], 0.1, 1e-3, 10)
