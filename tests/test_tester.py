import math
import subprocess
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from katro_trim import law, procedure, tester

ROOT = Path(__file__).resolve().parent.parent
COUNT = 10e-9
TARGET = 1e-6


def ideal(needed, b=procedure.B_NOMINAL):
    """Periods of a part that reaches exactly 1 MHz at the real-valued code `needed`."""
    a = (TARGET - b) * (law.BASE_UNITS + needed)
    return lambda code: law.period(code, a, b)


def arguments(measured, *options):
    return list(options) + [f"{code}={value!r}" for code, value in measured.items()]


def drive(measure, *options):
    """Run the tool as a tester's script would, at most one call more than the procedure measures."""
    measured = {}
    for _ in range(procedure.MEASUREMENTS + 1):
        report = tester.run(arguments(measured, *options))
        if report.status != "measure":
            return report, measured
        assert report.code not in measured
        measured[report.code] = measure(report.code)
    raise AssertionError(f"no final report after {procedure.MEASUREMENTS + 1} calls: {measured}")


def command(*argv):
    return subprocess.run([sys.executable, "-m", "katro_trim.tester", *argv], cwd=ROOT,
                          capture_output=True, text=True)


# subprocess

@pytest.mark.parametrize("needed, code", [(25.2, 25), (46.4, 46), (5.8, 6)])
def test_script_steps_a_part_to_its_code(needed, code):
    measure = ideal(needed)
    measured = {}
    lines = []
    for _ in range(procedure.MEASUREMENTS + 1):
        result = command(*arguments(measured))
        assert result.returncode == tester.EXIT_STEP, result.stderr
        assert result.stderr == ""
        lines.append(result.stdout)
        word, *rest = result.stdout.split()
        if word != "measure":
            break
        measured[int(rest[0])] = measure(int(rest[0]))

    assert lines[0] == "measure 32\n"
    assert all(line.count("\n") == 1 for line in lines)
    word, final, frequency = lines[-1].split()
    assert (word, int(final)) == ("trimmed", code)
    assert float(frequency) == pytest.approx(1 / measure(code), abs=0.1)


def test_script_reports_an_unreachable_part():
    # needs code -5, so code 0 runs about 8% fast
    measure = ideal(-5.0)
    report, measured = drive(measure)
    result = command(*arguments(measured))
    assert result.returncode == tester.EXIT_UNREACHABLE
    assert result.stdout.split()[:2] == ["unreachable", "0"]
    assert report.status == "unreachable"


def test_script_reports_a_missed_part():
    # the listed miss of test_procedure: b 56 ns off sends a part needing 3.2 to code 5, then 4
    measure = ideal(3.2, b=procedure.B_NOMINAL + 0.056e-6)
    _, measured = drive(measure)
    result = command(*arguments(measured))
    assert result.returncode == tester.EXIT_MISSED
    assert result.stdout.split()[:2] == ["missed", "4"]


def test_script_cannot_trim_a_part_faster_than_the_delay_term():
    result = command("32=1e-8")
    assert result.returncode == tester.EXIT_CANNOT_TRIM
    assert result.stdout == ""
    assert "cannot trim" in result.stderr


@pytest.mark.parametrize("argv", [["32=abc"], ["--frequency", "1e6"], ["32=1e-6", "32=1.02e-6"], ["25=1e-6"]])
def test_script_refuses_bad_input(argv):
    result = command(*argv)
    assert result.returncode == tester.EXIT_INPUT
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")


def test_script_help():
    result = command("--help")
    assert result.returncode == 0
    assert "--periods" in result.stdout and "--resolution" in result.stdout


# function

def test_no_measurement_asks_for_mid_code():
    assert tester.run([]) == tester.Report("measure", law.MID_CODE)
    assert tester.run([]).line == "measure 32"


def test_kept_code_asks_for_its_neighbour_across_1_mhz():
    assert tester.run(["32=9.598e-7", "28=1.003e-6"]).line == "measure 29"
    assert tester.run(["32=9.598e-7", "28=0.997e-6"]).line == "measure 27"


def test_final_line_carries_code_and_frequency():
    report = tester.run(["32=9.598e-7", "28=0.997e-6", "27=1.007e-6"])
    assert report.line == "trimmed 28 1003009.0"
    assert report.exit_status == tester.EXIT_STEP


@pytest.mark.parametrize("needed", [0.4, 3.2, 18.7, 26.0, 31.6, 32.0, 32.4, 45.3, 58.1, 62.6, -3.0, 70.0])
@pytest.mark.parametrize("offset", [0.0, -0.01e-6, 0.015e-6])
def test_tool_and_trim_agree(needed, offset):
    measure = ideal(needed, b=procedure.B_NOMINAL + offset)
    report, measured = drive(measure)
    result = procedure.trim(measure)
    assert report.code == result.code
    assert measured == result.measured
    assert report.frequency == pytest.approx(result.frequency, rel=1e-12)


def test_order_of_arguments_does_not_matter():
    measure = ideal(12.3, b=0.05e-6)
    _, measured = drive(measure)
    forward = arguments(measured)
    assert tester.run(forward) == tester.run(forward[::-1])


def test_code_given_twice_within_resolution_takes_the_mean():
    # one count of 10 ns apart
    report = tester.run(["32=9.20e-7", "32=9.30e-7"])
    assert report == tester.run(["32=9.25e-7"])
    assert report.status == "measure"


def test_resolution_follows_the_periods_counted():
    twice = ["32=9.2680e-7", "32=9.2682e-7"]
    assert tester.run(twice).status == "measure"
    assert tester.run(["--periods", "1000"] + twice[:1] + ["32=9.2681e-7"]).status == "measure"
    with pytest.raises(tester.InputError, match="resolution"):
        tester.run(["--periods", "1000"] + twice)
    with pytest.raises(tester.InputError, match="resolution"):
        tester.run(["--resolution", "1e-11"] + twice)
    assert tester.run(["--resolution", "3e-11"] + twice).status == "measure"


def test_unreachable_slow_part_ends_at_last_code():
    report, _ = drive(ideal(70.0))
    assert (report.status, report.code) == ("unreachable", law.LAST_CODE)
    assert report.exit_status == tester.EXIT_UNREACHABLE


def test_part_within_limit_only_at_an_end_code_is_trimmed():
    # code 0 runs 0.8% fast
    report, _ = drive(ideal(-0.55))
    assert (report.status, report.code) == ("trimmed", 0)


BAD_INPUT = {
    "garbled period": ["32=1.0.3e-6"],
    "period with unit": ["32=1us"],
    "empty period": ["32="],
    "zero period": ["32=0"],
    "negative period": ["32=-1e-6"],
    "nan period": ["32=nan"],
    "infinite period": ["32=inf"],
    "code above range": ["64=1e-6"],
    "code below range": ["-1=1e-6"],
    "fractional code": ["32.0=1e-6"],
    "code not a number": ["mid=1e-6"],
    "no equals sign": ["32"],
    "unknown option": ["--frequency", "1e6"],
    "abbreviated option": ["--period", "1000", "32=1e-6"],
    "code twice beyond resolution": ["32=1e-6", "32=1.0101e-6"],
    "code twice beyond resolution over 1000 periods": ["--periods", "1000", "32=9.268e-7", "32=9.2682e-7"],
    "zero periods": ["--periods", "0"],
    "fractional periods": ["--periods", "2.5"],
    "negative resolution": ["--resolution", "-1e-9"],
    "both periods and resolution": ["--periods", "10", "--resolution", "1e-9"],
    "no mid code": ["25=1e-6"],
    "wrong second code": ["32=9.598e-7", "26=1e-6"],
    "code after the end": ["32=9.598e-7", "28=0.997e-6", "27=1.007e-6", "26=1.017e-6"],
    "step the procedure did not ask for": ["32=9.598e-7", "28=0.997e-6", "29=0.987e-6"],
}


@pytest.mark.parametrize("argv", BAD_INPUT.values(), ids=BAD_INPUT.keys())
def test_bad_input_is_refused(argv, capsys):
    with pytest.raises(tester.InputError):
        tester.run(argv)
    assert tester.main(argv) == tester.EXIT_INPUT
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ") and len(captured.err.splitlines()) == 1


def test_bad_measurement_names_its_argument():
    with pytest.raises(tester.InputError, match="'32=-1e-6'"):
        tester.run(["32=-1e-6"])
    with pytest.raises(tester.InputError, match="33 not asked for"):
        tester.run(["32=9.268e-7", "33=1e-6", "25=1e-6"])


# a part needing 35.498 with b 10 ns under nominal: code 36 lies nearer 1 us in period,
# but 0.002% beyond half a step in frequency
def test_final_code_is_the_nearer_in_frequency():
    measure = ideal(35.498, b=0.03e-6)
    report, measured = drive(measure)
    assert sorted(measured) == [32, 35, 36]
    error = {code: 1 / measure(code) / 1e6 - 1 for code in (35, 36)}
    assert abs(error[report.code]) <= (error[36] - error[35]) / 2


# code 21 a tenth of a unit high puts 1 MHz past the middle of the step: the fit keeps
# code 22 at +0.539%, and code 21 runs -0.472%
def test_small_step_is_seen_from_both_sides():
    law_periods = ideal(21.52)
    a = (TARGET - procedure.B_NOMINAL) * (law.BASE_UNITS + 21.52)

    def measure(code):
        if code == 21:
            return law.period(code + 0.1, a, procedure.B_NOMINAL)
        return law_periods(code)

    report, _ = drive(measure)
    error = {code: 1 / measure(code) / 1e6 - 1 for code in (21, 22)}
    assert abs(error[report.code]) <= (error[22] - error[21]) / 2


# population

SEED = 1
PARTS = 300
MISMATCH_SIGMA = 0.033
LARGEST_STEP = 0.0155
# per-code error of a unit step, about what the extracted steps differ from the law
# (1.0% at tt against 1.07% for code 25 and b of 38 ns)
STEP_ERROR = 0.1
TOLERANCE = 0.01


@dataclass
class Part:
    periods: np.ndarray
    phases: np.ndarray

    def quantized(self, periods_counted):
        counts = np.floor(periods_counted * self.periods / COUNT + self.phases)
        return counts * COUNT / periods_counted

    @property
    def error(self):
        return 1 / self.periods / 1e6 - 1

    @property
    def reachable(self):
        return bool(np.any(np.abs(self.error) <= TOLERANCE))

    def limit(self):
        """Half the step across the target, or the error of the nearer end code outside it."""
        error = self.error
        across = np.nonzero((error[:-1] <= 0) & (error[1:] > 0))[0]
        if across.size:
            return (error[across[0] + 1] - error[across[0]]) / 2
        return float(np.min(np.abs(error)))

    def quantization(self, code, periods_counted):
        """Largest error of a measured frequency at code and its neighbours, relative to 1 MHz."""
        resolution = COUNT / periods_counted
        near = self.periods[max(code - 1, 0):code + 2]
        return max(1 / (value - resolution) - 1 / value for value in near) / 1e6


def needed_after_mismatch(code, b, sigmas):
    """Needed code of a corner's part whose mid-code period is moved by `sigmas` of mismatch."""
    mid = law.period(law.MID_CODE, (TARGET - b) * (law.BASE_UNITS + code), b)
    a = (mid * (1 + sigmas * MISMATCH_SIGMA) - b) * (law.BASE_UNITS + law.MID_CODE)
    return a / (TARGET - b) - law.BASE_UNITS


@lru_cache(maxsize=None)
def population():
    generator = np.random.default_rng(SEED)
    # 3.5 sigmas past the fast and slow corners, so that a few parts lie out of range
    lowest = needed_after_mismatch(8, 0.084e-6, -3.5)
    highest = needed_after_mismatch(51, 0.103e-6, 3.5)
    parts = []
    for _ in range(PARTS):
        b = generator.uniform(0.080e-6, 0.105e-6)
        a = (TARGET - b) * (law.BASE_UNITS + generator.uniform(lowest, highest))

        # unit count of each code, every step kept to the largest dac step
        units = [float(law.BASE_UNITS)]
        periods = [law.period(0, a, b)]
        for _ in range(law.LAST_CODE):
            most = a / (periods[-1] / (1 + LARGEST_STEP) - b) - units[-1] - 1
            units.append(units[-1] + 1 + generator.uniform(-STEP_ERROR, min(STEP_ERROR, most)))
            periods.append(a / units[-1] + b)

        parts.append(Part(np.array(periods), generator.uniform(0, 1, law.LAST_CODE + 1)))
    return parts


@lru_cache(maxsize=None)
def trimmed(periods_counted):
    reports = []
    for part in population():
        quantized = part.quantized(periods_counted)
        report, _ = drive(lambda code: float(quantized[code]), "--periods", str(periods_counted))
        reports.append(report)
    return reports


def test_population_spans_the_corners():
    parts = population()
    steps = [np.max(part.periods[:-1] / part.periods[1:] - 1) for part in parts]
    needed = [np.argmin(np.abs(part.error)) for part in parts]
    assert max(steps) <= LARGEST_STEP * (1 + 1e-9)
    assert min(needed) == 0 and max(needed) >= 55
    assert 0 < sum(not part.reachable for part in parts) < PARTS / 10


def test_quantization_is_one_count():
    for part in population()[:20]:
        for periods_counted in (1, 1000):
            difference = np.abs(part.quantized(periods_counted) - part.periods)
            assert np.all(difference <= COUNT / periods_counted)


@pytest.mark.parametrize("periods_counted", [1, 1000])
def test_reachable_parts_land_within_half_a_step(periods_counted):
    misses = []
    for index, (part, report) in enumerate(zip(population(), trimmed(periods_counted))):
        if not part.reachable:
            continue
        bound = part.limit() + part.quantization(report.code, periods_counted)
        error = abs(part.error[report.code])
        if error > bound:
            misses.append(f"part {index} at code {report.code}: {error:.4%} against {bound:.4%}")
    assert not misses, "\n".join(misses)


# listed miss at one period: 5 of the 9 parts out of range (82, 168, 195, 270 and 281) end at
# code 63 running 1.04 to 1.55% slow, which reads 1.01 us, 0.9901 MHz, inside the limit
@pytest.mark.parametrize("periods_counted", [
    pytest.param(1, marks=pytest.mark.xfail(
        strict=True, reason="readings in whole counts of 10 ns are as coarse as the limit")),
    1000,
])
def test_unreachable_parts_are_reported(periods_counted):
    reports = trimmed(periods_counted)
    unreachable = [(index, report) for index, (part, report) in enumerate(zip(population(), reports))
                   if not part.reachable]
    assert unreachable
    assert all(report.status == "unreachable" for _, report in unreachable), unreachable


# listed miss at one period: a period reads in whole counts of 10 ns, and 0.99 us is already
# 1.0101 MHz, so 5 of 291 reachable parts are reported missed or unreachable (67, 147 and 215
# at code 0, 0.52 to 0.84% fast, 116 and 269 at codes 45 and 62)
@pytest.mark.parametrize("periods_counted", [
    pytest.param(1, marks=pytest.mark.xfail(
        strict=True, reason="readings in whole counts of 10 ns are as coarse as the limit")),
    1000,
])
def test_reachable_parts_are_reported_trimmed(periods_counted):
    reports = trimmed(periods_counted)
    wrong = [(index, report.line) for index, (part, report) in enumerate(zip(population(), reports))
             if part.reachable and report.status != "trimmed"]
    assert not wrong, wrong
