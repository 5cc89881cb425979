import pytest

from katro_trim import law, procedure


def part(needed, b=procedure.B_NOMINAL):
    """A synthetic part that reaches exactly 1 MHz at the real-valued code `needed`."""
    a = (1e-6 - b) * (64 + needed)
    calls = []

    def measure(code):
        calls.append(code)
        return law.period(code, a, b)

    return measure, calls


@pytest.mark.parametrize("needed", [0.4, 3.2, 18.7, 26.0, 31.6, 32.0, 32.4, 45.3, 58.1, 62.6])
def test_trim_lands_within_one_percent(needed):
    measure, calls = part(needed)
    result = procedure.trim(measure)
    assert calls[0] == law.MID_CODE
    assert result.code == round(needed)
    assert abs(result.frequency / 1e6 - 1) < 0.01


# listed miss: with b 56 ns off, a part that needs code 3.2 is first sent to code 5, and the
# one-code step leaves it at code 4, 1.07% fast
@pytest.mark.parametrize("needed", [
    pytest.param(3.2, marks=pytest.mark.xfail(strict=True, reason="one-code step from code 5 ends 1.07% fast")),
    58.1,
])
def test_trim_with_a_wrong_nominal_delay_steps_one_code(needed):
    # b off its nominal value by 56 ns, about half of the part's loop delays
    measure, calls = part(needed, b=procedure.B_NOMINAL + 0.056e-6)
    result = procedure.trim(measure)
    assert abs(result.frequency / 1e6 - 1) < 0.01
    assert len(calls) <= 3


def test_part_needing_mid_code_measures_it_once_and_stays():
    measure, calls = part(32.0)
    result = procedure.trim(measure)
    assert result.code == 32
    assert calls == [32]
    assert result.error_before_trim_pct() == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("needed, neighbour", [(31.6, 31), (32.4, 33)])
def test_part_computed_at_mid_code_measures_its_neighbour(needed, neighbour):
    measure, calls = part(needed)
    result = procedure.trim(measure)
    assert calls == [32, neighbour]
    assert result.code == 32


def test_kept_code_is_compared_with_its_neighbour_across_1_mhz():
    # the fit keeps code 25, which runs slow
    measure, calls = part(25.3)
    result = procedure.trim(measure)
    assert calls == [32, 25, 26]
    assert result.code == 25


@pytest.mark.parametrize("needed, code", [(-3.0, law.FIRST_CODE), (70.0, law.LAST_CODE)])
def test_end_code_has_no_neighbour_outside_the_range(needed, code):
    measure, calls = part(needed)
    result = procedure.trim(measure)
    assert calls == [32, code]
    assert result.code == code


def test_step_never_exceeds_one_code():
    # a part whose law is far from the nominal delay: the second estimate is far off
    def measure(code):
        return law.period(code, 30e-6, 0.6e-6)

    result = procedure.trim(measure)
    first = [code for code in result.measured if code != law.MID_CODE]
    assert len(result.measured) <= 3
    if len(first) == 2:
        assert abs(first[1] - first[0]) == 1


def test_error_before_trim_sign():
    fast, _ = part(10.0)
    slow, _ = part(50.0)
    assert procedure.trim(fast).error_before_trim_pct() > 0
    assert procedure.trim(slow).error_before_trim_pct() < 0


def test_out_of_range_part_is_clamped():
    measure, _ = part(70.0)
    result = procedure.trim(measure)
    assert result.code == law.LAST_CODE


def test_bad_measurement_fails():
    with pytest.raises(law.TrimError):
        procedure.trim(lambda code: 0.0)
