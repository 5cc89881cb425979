"""The trim law T(code) = A / (64 + code) + B and its two-point fit.

A is 2*C*dV over the unit current, B four loop delays less the lead of the V-to-I's source
capacitance.
"""

BASE_UNITS = 64
FIRST_CODE = 0
LAST_CODE = 63
MID_CODE = 32

# codes closer than this give a fit of B that amplifies the measurement error,
# so B keeps its nominal value and only A is fitted
MIN_FIT_SPAN = 4


class TrimError(ValueError):
    """A trim that cannot be computed from the measurements given."""


def period(code, a, b):
    return a / (BASE_UNITS + code) + b


def fit(points, b_nominal):
    """Fit A and B to (code, period) pairs; the order of the pairs does not matter."""
    points = sorted((float(code), float(value)) for code, value in points)
    if not points:
        raise TrimError("no measurement to fit")
    for code, value in points:
        if not value > 0:
            raise TrimError(f"period {value!r} at code {code:g} is not positive")
    (low_code, low_period), (high_code, high_period) = points[0], points[-1]

    if high_code - low_code < MIN_FIT_SPAN:
        a = sum((value - b_nominal) * (BASE_UNITS + code) for code, value in points) / len(points)
        return a, b_nominal

    a = (low_period - high_period) / (1 / (BASE_UNITS + low_code) - 1 / (BASE_UNITS + high_code))
    b = low_period - a / (BASE_UNITS + low_code)
    return a, b


def code_for(target_period, a, b):
    """The real-valued code that gives target_period, unclamped (outside 0 to 63 when out of range)."""
    if a <= 0:
        raise TrimError(f"fitted A = {a!r} is not positive")
    if target_period <= b:
        raise TrimError(f"target period {target_period:.6g} s lies at or below the delay term {b:.6g} s")
    return a / (target_period - b) - BASE_UNITS


def margin_codes(first, second, target_period, b_nominal):
    """Codes between the code needed for target_period and the nearer end of the range.

    first and second are (code, period) pairs measured on the same part. The value
    is negative when the needed code lies outside 0 to 63.
    """
    a, b = fit([first, second], b_nominal)
    needed = code_for(target_period, a, b)
    return min(needed - FIRST_CODE, LAST_CODE - needed)
