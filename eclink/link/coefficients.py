# Step-response coefficients of equation (1)

import math

from ..errors import EclinkError

# Limits, as counts
SERIES_TERMS = 200
BISECTIONS = 200


def lumped_response(time):
    """Step response of one RC, time in units of RC."""
    return 1.0 - math.exp(-time)


def distributed_response(time, terms=SERIES_TERMS):
    """Far-end step response of an open-ended uniform RC line, time in units of its total RC.

    The series is the Fourier solution of the diffusion equation with the near
    end driven and the far end open.
    """
    if time <= 0:
        return 0.0
    total = 0.0
    for n in range(terms):
        k = 2 * n + 1
        term = (4.0 / math.pi) * ((-1) ** n) / k * math.exp(-(k * math.pi / 2.0) ** 2 * time)
        total += term
        if abs(term) < 1e-16:
            break
    return 1.0 - total


def crossing(response, level=0.5, low=1e-6, high=10.0, steps=BISECTIONS):
    """Time at which a rising response crosses level, by bisection."""
    if not response(low) < level < response(high):
        raise EclinkError(f"the response does not cross {level} between {low} and {high}")
    for _ in range(steps):
        middle = (low + high) / 2
        if response(middle) < level:
            low = middle
        else:
            high = middle
        if high - low < 1e-13:
            return (low + high) / 2
    raise EclinkError(f"no crossing of {level} found to 1e-13 within {steps} bisections")


def lumped_coefficient():
    """a of equation (1): the 50% time of 1 - exp(-t/RC), in units of RC (ln 2)."""
    return crossing(lumped_response)


def distributed_coefficient():
    """b of equation (1): the 50% time of the far end of a distributed RC line, in units of RC."""
    return crossing(distributed_response)
