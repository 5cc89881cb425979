"""One step of the production trim for a tester's script, from the periods measured so far."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

from . import law, procedure

# one count of the 100 mhz reference
COUNT = 10e-9
TOLERANCE = 0.01

EXIT_STEP = 0
EXIT_CANNOT_TRIM = 1
EXIT_INPUT = 2
EXIT_UNREACHABLE = 3
EXIT_MISSED = 4

EXIT_STATUS = {
    "measure": EXIT_STEP,
    "trimmed": EXIT_STEP,
    "unreachable": EXIT_UNREACHABLE,
    "missed": EXIT_MISSED,
}

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")


class InputError(ValueError):
    """Arguments that are not a valid set of measurements of one part."""


@dataclass(frozen=True)
class Report:
    status: str
    code: int
    frequency: float = math.nan

    @property
    def line(self):
        if self.status == "measure":
            return f"measure {self.code}"
        return f"{self.status} {self.code} {self.frequency:.1f}"

    @property
    def exit_status(self):
        return EXIT_STATUS[self.status]


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise InputError(f"{what} {text!r} is not a number")
    value = float(text)
    if not (value > 0 and math.isfinite(value)):
        raise InputError(f"{what} {text!r} is not a positive number")
    return value


def measurement(text):
    """(code, period) from one CODE=SECONDS argument."""
    code, separator, value = text.partition("=")
    if not separator:
        raise InputError(f"argument {text!r} is not CODE=SECONDS")
    if not INTEGER.fullmatch(code.strip()):
        raise InputError(f"code {code!r} in {text!r} is not an integer")
    code = int(code)
    if not law.FIRST_CODE <= code <= law.LAST_CODE:
        raise InputError(f"code {code} in {text!r} is outside {law.FIRST_CODE} to {law.LAST_CODE}")
    try:
        return code, number(value.strip(), "period")
    except InputError as error:
        raise InputError(f"{error} in {text!r}") from None


def collect(pairs, resolution):
    """Periods by code, a code given more than once taking the mean of its readings."""
    readings = {}
    for code, value in pairs:
        readings.setdefault(code, []).append(value)

    measured = {}
    for code, values in readings.items():
        # readings one count apart must pass, so the limit carries a rounding allowance
        if max(values) - min(values) > resolution * (1 + 1e-9):
            listed = ", ".join(f"{value:.6g}" for value in values)
            raise InputError(f"code {code} given with periods {listed} s, which differ by more than "
                             f"the resolution of {resolution:.3g} s")
        measured[code] = sum(values) / len(values)
    return measured


def within(frequency, target_hz, tolerance):
    return abs(frequency / target_hz - 1) <= tolerance


def reachable(measured, target_hz, b_nominal, tolerance):
    """Whether any code of the range meets the limit, by measurement or else by the fitted law."""
    a, b = law.fit(measured.items(), b_nominal)
    if not a > 0:
        raise law.TrimError(f"the measured period does not fall with code (fitted A = {a:.6g})")

    for code in range(law.FIRST_CODE, law.LAST_CODE + 1):
        value = measured.get(code, law.period(code, a, b))
        if value > 0 and within(1 / value, target_hz, tolerance):
            return True
    return False


def decide(measured, target_hz=procedure.TARGET_HZ, b_nominal=procedure.B_NOMINAL, tolerance=TOLERANCE):
    """The report of one step on the periods measured so far, keyed by code."""
    step = procedure.next_step(measured, target_hz, b_nominal)
    if not step.final:
        return Report("measure", step.code)

    frequency = 1 / measured[step.code]
    if within(frequency, target_hz, tolerance):
        return Report("trimmed", step.code, frequency)
    if reachable(measured, target_hz, b_nominal, tolerance):
        return Report("missed", step.code, frequency)
    return Report("unreachable", step.code, frequency)


def positive_integer(text):
    if not INTEGER.fullmatch(text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of periods of at least 1")
    return int(text)


def positive_seconds(text):
    try:
        return number(text, "resolution")
    except InputError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def parser():
    command = Parser(
        prog="python3 -m katro_trim.tester", allow_abbrev=False,
        description="Print the next code to measure on one part, or its final code and frequency.",
        epilog="CODE=SECONDS is one measured period, for example 32=9.268e-7.")
    counting = command.add_mutually_exclusive_group()
    counting.add_argument("--periods", type=positive_integer, default=1,
                          help="periods the counter counts over (default 1)")
    counting.add_argument("--resolution", type=positive_seconds,
                          help=f"resolution of one period in seconds (default {COUNT:g} / periods)")
    return command


def run(argv):
    """The report for one command line; raises InputError or law.TrimError."""
    command = parser()
    options, rest = command.parse_known_args(argv)
    resolution = options.resolution if options.resolution is not None else COUNT / options.periods

    pairs = []
    for text in rest:
        # a negative code reads as an option to argparse
        if text.startswith("-") and not re.match(r"-\d", text):
            raise InputError(f"unknown argument {text!r}")
        pairs.append(measurement(text))

    measured = collect(pairs, resolution)
    try:
        return decide(measured)
    except procedure.ProcedureError as error:
        raise InputError(f"measurements do not follow the procedure: {error}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        report = run(argv)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return EXIT_INPUT
    except law.TrimError as error:
        print(f"cannot trim: {error}", file=sys.stderr)
        return EXIT_CANNOT_TRIM

    print(report.line)
    return report.exit_status


if __name__ == "__main__":
    sys.exit(main())
