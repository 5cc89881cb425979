"""The production trim: measure at mid code, compute, measure again, then one code beside it."""

import math
from dataclasses import dataclass, field

from . import law

TARGET_HZ = 1.0e6

# nominal b, four loop delays less the lead of the v-to-i's source capacitance, from
# the trim bench's codes on the extracted core at tt, ss and ff (93, 103 and 84 to 97 ns)
B_NOMINAL = 0.093e-6

# mid code, the computed code and one step from it
MEASUREMENTS = 3


class ProcedureError(law.TrimError):
    """Measurements that are not the ones the procedure asks for."""


@dataclass(frozen=True)
class Step:
    code: int
    final: bool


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


def refuse_extra(measured, asked, following):
    extra = sorted(set(measured) - set(asked))
    if extra:
        codes = ", ".join(str(code) for code in extra)
        noun = "code" if len(extra) == 1 else "codes"
        raise ProcedureError(f"{noun} {codes} not asked for, since the procedure {following}")


def across(code, value, target):
    """The step of one code to the far side of the target period, or 0 where there is none."""
    if value < target and code > law.FIRST_CODE:
        return -1
    if value > target and code < law.LAST_CODE:
        return 1
    return 0


def next_step(measured, target_hz=TARGET_HZ, b_nominal=B_NOMINAL):
    """The next code to measure, or the final code, from the periods measured so far.

    measured maps each code to its period in seconds. It must hold exactly the codes
    that the procedure has asked for, in any order.
    """
    target = 1.0 / target_hz
    for code, value in measured.items():
        if not (value > 0 and math.isfinite(value)):
            raise law.TrimError(f"measured period {value!r} at code {code} is not a positive number")

    # mid code
    if law.MID_CODE not in measured:
        refuse_extra(measured, [], f"starts at code {law.MID_CODE}")
        return Step(law.MID_CODE, final=False)
    mid = measured[law.MID_CODE]

    # code computed with the nominal delay
    a = (mid - b_nominal) * (law.BASE_UNITS + law.MID_CODE)
    first = clamp(round(law.code_for(target, a, b_nominal)))
    if first not in measured:
        refuse_extra(measured, [law.MID_CODE], f"measures code {first} next")
        return Step(first, final=False)

    # fit over both and one step toward the fitted code
    a, b = law.fit([(law.MID_CODE, mid), (first, measured[first])], b_nominal)
    wanted = clamp(round(law.code_for(target, a, b)))
    step = max(-1, min(1, wanted - first))

    # a kept code is checked against its neighbour across 1 mhz, because a dac step error or
    # the nominal b of a short fit can move 1 mhz past the middle of the step unseen
    if not step:
        step = across(first, measured[first], target)
    candidates = [first, first + step] if step else [first]
    if candidates[-1] not in measured:
        refuse_extra(measured, [law.MID_CODE, first], f"measures code {candidates[-1]} next")
        return Step(candidates[-1], final=False)

    # compare frequencies, since the period nearer 1 us favours the faster code
    refuse_extra(measured, [law.MID_CODE] + candidates, f"ends after measuring code {candidates[-1]}")
    best = min(candidates, key=lambda code: abs(1 / measured[code] - target_hz))
    return Step(best, final=True)


def trim(measure, target_hz=TARGET_HZ, b_nominal=B_NOMINAL):
    """Trim a part; measure(code) returns its period in seconds at that code."""
    measured = {}
    step = next_step(measured, target_hz, b_nominal)
    for _ in range(MEASUREMENTS):
        if step.final:
            break
        measured[step.code] = float(measure(step.code))
        step = next_step(measured, target_hz, b_nominal)
    if not step.final:
        raise law.TrimError(f"the procedure did not end after {MEASUREMENTS} measurements")

    return TrimResult(code=step.code, period=measured[step.code], mid_period=measured[law.MID_CODE],
                      measured=dict(measured))
