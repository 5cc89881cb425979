import pytest

from katro_trim import law

A = 90e-6 * 1.0  # 2*C*dV over the unit current, in s*units
B = 0.1e-6


def test_period_law_at_design_centre():
    assert law.period(26, 90e-6, 0.0) == pytest.approx(1.0e-6)


def test_fit_recovers_a_and_b_in_either_order():
    points = [(32, law.period(32, A, B)), (63, law.period(63, A, B))]
    forward = law.fit(points, b_nominal=0.0)
    backward = law.fit(points[::-1], b_nominal=0.0)
    assert forward == pytest.approx((A, B), rel=1e-9)
    assert backward == pytest.approx((A, B), rel=1e-9)


def test_close_codes_keep_nominal_delay():
    points = [(32, law.period(32, A, B)), (33, law.period(33, A, B) * 1.0001)]
    a, b = law.fit(points, b_nominal=B)
    assert b == B
    assert a == pytest.approx(A, rel=1e-3)


def test_one_code_twice_is_not_singular():
    points = [(32, law.period(32, A, B)), (32, law.period(32, A, B))]
    a, b = law.fit(points, b_nominal=B)
    assert (a, b) == pytest.approx((A, B))


def test_code_for_inverts_the_law():
    for code in (0, 17.5, 26, 63):
        assert law.code_for(law.period(code, A, B), A, B) == pytest.approx(code, abs=1e-6)


def test_code_for_is_unclamped():
    assert law.code_for(law.period(-5, A, B), A, B) == pytest.approx(-5, abs=1e-6)
    assert law.code_for(law.period(68, A, B), A, B) == pytest.approx(68, abs=1e-6)


def test_target_below_delay_fails():
    with pytest.raises(law.TrimError):
        law.code_for(0.5 * B, A, B)


def test_non_positive_period_fails():
    with pytest.raises(law.TrimError):
        law.fit([(32, 0.0), (63, 1e-6)], b_nominal=B)


@pytest.mark.parametrize("needed, margin", [(26, 26), (58, 5), (3, 3), (68, -5), (-2, -2)])
def test_margin_codes_is_negative_outside_the_range(needed, margin):
    a = (1e-6 - B) * (64 + needed)
    first = (32, law.period(32, a, B))
    second = (63, law.period(63, a, B))
    assert law.margin_codes(first, second, 1e-6, b_nominal=0.0) == pytest.approx(margin, abs=1e-6)
    assert law.margin_codes(second, first, 1e-6, b_nominal=0.0) == pytest.approx(margin, abs=1e-6)
