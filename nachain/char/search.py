"""Bracketed secant search for a latch's constraints."""

import math


class SearchError(RuntimeError):
    """A search that found no bracket or did not close within its count."""


def bracket(function, start, step, limit):
    """Two points around the boundary, as ((passing x, value), (failing x, value), count).

    Larger x passes. function(x) is at most 0 where x passes, above 0 where
    it fails with a measured value, and None where it fails without one. From
    start the search steps away from the side it found, doubling the step.
    """
    if step <= 0:
        raise SearchError(f"the bracket step must be positive, not {step}")
    first_step = step
    count = 1
    value = function(start)
    passes = value is not None and value <= 0
    x = start
    while count < limit:
        step_x = x - step if passes else x + step
        following = function(step_x)
        count += 1
        if (following is not None and following <= 0) != passes:
            if passes:
                return (x, value), (step_x, following), count
            return (step_x, following), (x, value), count
        x, value = step_x, following
        step *= 2
    raise SearchError(f"no bracket after {limit} runs from {start} in steps from {first_step}")


def secant(function, passing, failing, tolerance, limit, count=0):
    """Narrow a bracket to tolerance by the Illinois variant of the secant method.

    passing and failing are (x, value) with the passing x larger. Where both
    values are known, the next x is where the line through them crosses 0,
    moved half the tolerance away from the side that the last run replaced.
    Where the failing value is unknown, the bracket is halved. The end kept twice in a row has its value
    halved, so a curved function cannot hold one end for good. Returns the
    passing x and the count of runs, including count.
    """
    (good, good_value), (bad, bad_value) = passing, failing
    if good <= bad:
        raise SearchError(f"the passing end {good} must lie above the failing end {bad}")
    replaced = None
    while good - bad > tolerance:
        if count >= limit:
            raise SearchError(f"the bracket {bad} to {good} is still wider than {tolerance} "
                              f"after {limit} runs")
        width = good - bad
        if bad_value is None or not math.isfinite(bad_value) or bad_value == good_value:
            x = bad + width / 2
        else:
            x = good - good_value * (bad - good) / (bad_value - good_value)

            # Aim just past the estimate, away from the side last replaced,
            # so that a good estimate closes the bracket on the next run
            if replaced == "good":
                x -= tolerance / 2
            elif replaced == "bad":
                x += tolerance / 2
            x = min(max(x, bad + tolerance / 4), good - tolerance / 4)
        value = function(x)
        count += 1
        if value is not None and value <= 0:
            good, good_value = x, value
            if replaced == "good" and bad_value is not None:
                bad_value /= 2
            replaced = "good"
        else:
            bad, bad_value = x, value
            if replaced == "bad":
                good_value /= 2
            replaced = "bad"
    return good, count
