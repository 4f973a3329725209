"""Hooke-Jeeves pattern search within bounds, limited by a count of evaluations and a smallest step."""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Sequence


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    point: tuple[float, ...]
    value: float
    evaluations: int
    step: float


def minimise(function: Callable[[Sequence[float]], float], start: Sequence[float],
             bounds: Sequence[tuple[float, float]], step: float, smallest: float, evaluations: int) -> Result:
    """The least value of `function` found from `start`, halving the step whenever no move helps.

    The search stops when the step falls below `smallest` or after `evaluations` calls. A call that
    raises or returns a value that is not a number stops the search with an error.
    """
    if len(start) != len(bounds) or not all(low <= value <= high for value, (low, high) in zip(start, bounds)):
        raise SearchError("the start must lie within one bound for each coordinate")
    if step <= 0 or smallest <= 0 or evaluations < 1:
        raise SearchError("the step, the smallest step and the count of evaluations must be positive")
    count = 0

    def value_at(point: tuple[float, ...]) -> float:
        nonlocal count
        count += 1
        try:
            found = float(function(point))
        except (ArithmeticError, ValueError) as error:
            raise SearchError(f"the function failed at {point}: {error}") from None
        if math.isnan(found):
            raise SearchError(f"the function is not a number at {point}")
        return found

    def clip(point: Sequence[float]) -> tuple[float, ...]:
        return tuple(min(max(value, low), high) for value, (low, high) in zip(point, bounds))

    def explore(base: tuple[float, ...], base_value: float) -> tuple[tuple[float, ...], float]:
        point, best = list(base), base_value
        for index in range(len(point)):
            for sign in (1, -1):
                if count >= evaluations:
                    return tuple(point), best
                trial = list(point)
                trial[index] += sign * step
                trial = clip(trial)
                if trial[index] == point[index]:
                    continue
                found = value_at(trial)
                if found < best:
                    point, best = list(trial), found
                    break
        return tuple(point), best

    base = clip(start)
    base_value = value_at(base)
    while step >= smallest and count < evaluations:
        moved, moved_value = explore(base, base_value)
        if moved_value < base_value:
            # pattern moves along the direction that helped, for as long as it goes on helping
            while count < evaluations:
                pattern = clip([2 * new - old for new, old in zip(moved, base)])
                base, base_value = moved, moved_value
                if pattern == base:
                    break
                pattern_value = value_at(pattern)
                moved, moved_value = explore(pattern, pattern_value)
                if moved_value >= base_value:
                    break
        else:
            step /= 2
    return Result(base, base_value, count, step)
