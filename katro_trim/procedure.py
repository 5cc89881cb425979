"""The production trim: measure at mid code, compute, measure again, step by one code at most."""

from dataclasses import dataclass, field

from . import law

TARGET_HZ = 1.0e6

# nominal b, four loop delays less the lead of the v-to-i's source capacitance, from
# two codes of the trim bench on the extracted core at tt, ss and ff (38, 52 and 32 ns)
B_NOMINAL = 0.04e-6


@dataclass
class TrimResult:
    code: int
    period: float
    mid_period: float
    measured: dict = field(default_factory=dict)

    @property
    def frequency(self):
        return 1.0 / self.period

    @property
    def mid_frequency(self):
        return 1.0 / self.mid_period

    def error_before_trim_pct(self, target_hz=TARGET_HZ):
        return (self.mid_frequency / target_hz - 1) * 100


def clamp(code):
    return min(max(int(code), law.FIRST_CODE), law.LAST_CODE)


def trim(measure, target_hz=TARGET_HZ, b_nominal=B_NOMINAL):
    """Trim a part; measure(code) returns its period in seconds at that code."""
    target = 1.0 / target_hz
    measured = {}

    def period_at(code):
        if code not in measured:
            value = float(measure(code))
            if not value > 0:
                raise law.TrimError(f"measured period {value!r} at code {code} is not positive")
            measured[code] = value
        return measured[code]

    mid = period_at(law.MID_CODE)
    a = (mid - b_nominal) * (law.BASE_UNITS + law.MID_CODE)
    first = clamp(round(law.code_for(target, a, b_nominal)))
    period_at(first)

    a, b = law.fit([(law.MID_CODE, mid), (first, measured[first])], b_nominal)
    wanted = clamp(round(law.code_for(target, a, b)))
    step = max(-1, min(1, wanted - first))
    candidates = [first]
    if step:
        period_at(first + step)
        candidates.append(first + step)

    best = min(candidates, key=lambda code: abs(measured[code] - target))
    return TrimResult(code=best, period=measured[best], mid_period=mid, measured=dict(measured))
