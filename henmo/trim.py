"""Offset trim search."""

import math
import numbers
from dataclasses import dataclass, field

CODE_MIN = 0
CODE_MAX = 63
WALK_LIMIT = 2


@dataclass(frozen=True)
class TrimResult:
    code: int
    residual: float
    untrimmed: float
    saturated: bool
    measurements: dict = field(default_factory=dict)


def _sign(value):
    return (value > 0.0) - (value < 0.0)


def search(measure, first=32, steps=6):
    if not (isinstance(first, int) and CODE_MIN <= first <= CODE_MAX):
        raise ValueError(f"first code {first!r} outside {CODE_MIN}..{CODE_MAX}")
    if not (isinstance(steps, int) and 1 <= steps <= 6):
        raise ValueError(f"steps must be 1..6, got {steps!r}")
    measurements = {}

    def probe(code):
        if code not in measurements:
            value = measure(code)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"code {code}: offset {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"code {code}: offset {value!r} is not finite")
            measurements[code] = float(value)
        return measurements[code]

    def result(code, saturated):
        return TrimResult(code, measurements[code], measurements[first],
                          saturated, dict(measurements))

    # Bisect on the offset sign
    code = first
    step = 2 ** (steps - 2) if steps > 1 else 0
    while True:
        sign = _sign(probe(code))
        if sign == 0:
            return result(code, False)
        if step == 0:
            break
        code = min(max(code - sign * step, CODE_MIN), CODE_MAX)
        step //= 2

    # Walk to the neighbour across the sign change
    # From code 32 the bisection reaches 1..63, so the neighbour is already
    # measured except at code 0, which costs one extra measurement.
    walked = 0
    while True:
        neighbour = code - sign
        if not CODE_MIN <= neighbour <= CODE_MAX:
            return result(code, True)
        if neighbour not in measurements:
            if walked == WALK_LIMIT:
                raise ValueError(f"no sign change found near code {code}")
            walked += 1
        if _sign(probe(neighbour)) != sign:
            break
        code = neighbour

    # Keep the bracket code nearer the null
    nearer = min((code, neighbour), key=lambda c: abs(measurements[c]))
    return result(nearer, False)
