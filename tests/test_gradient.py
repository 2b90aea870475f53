import pytest

from alktrim import gradient

PLAN, PITCHES = gradient.new_layout()
SQUARE = {"P": (10.0, 10.0), "N": (10.0, 10.0)}


def linear_x(x, y):
    return 1e-5 * x


def test_uniform_shift_gives_no_error():
    errors = gradient.k_errors(PLAN, PITCHES, lambda x, y: 2e-3)
    assert len(errors) == 15
    assert max(errors) < 1e-12


@pytest.mark.parametrize("plan, pitches", [(PLAN, PITCHES), (gradient.OLD_PLAN, gradient.OLD_PITCHES),
                                            (gradient.NEAR_SQUARE_PLAN, gradient.NEAR_SQUARE_PITCHES)])
@pytest.mark.parametrize("field", [linear_x, lambda x, y: 1e-5 * y, lambda x, y: 1e-5 * (x - 2 * y)])
def test_linear_gradient_cancels_on_a_point_symmetric_plan(plan, pitches, field):
    assert max(gradient.k_errors(plan, pitches, field)) < 1e-12


def test_drawn_plan_is_the_wide_grid():
    assert len(PLAN) == 4 and all(len(row) == 18 for row in PLAN)
    assert PLAN[0] == PLAN[-1] == "x" * 18
    assert PLAN[2] == PLAN[1][::-1]
    assert PITCHES["P"] == pytest.approx((3.66, 31.04)) and PITCHES["N"] == pytest.approx((4.86, 20.04))


def test_quadratic_gradient_is_seen():
    errors = gradient.k_errors(gradient.OLD_PLAN, gradient.OLD_PITCHES, gradient.FIELDS["quadratic"])
    assert max(errors) > 1e-4


# R at x = -15 and -5 um, A at +5 and +15 um: the reference runs 8e-4 high and
# bit 0 8e-4 low, so K = 0.9992 / 1.0008.
@pytest.mark.parametrize("plan, expected", [(["RRAA"], 1 - 0.9992 / 1.0008), (["AARR"], 1.0008 / 0.9992 - 1)])
def test_small_plan_by_hand(plan, expected):
    assert gradient.k_errors(plan, SQUARE, linear_x) == [pytest.approx(expected, rel=1e-9)]


def test_arrays_are_averaged_before_the_error():
    # N at twice the pitch: K is the mean of 0.9992 / 1.0008 and 0.9984 / 1.0016
    pitches = {"P": (10.0, 10.0), "N": (20.0, 10.0)}
    expected = 1 - (0.9992 / 1.0008 + 0.9984 / 1.0016) / 2
    assert gradient.k_errors(["RRAA"], pitches, linear_x) == [pytest.approx(expected, rel=1e-9)]


def test_two_bit_plan_by_hand():
    # codes 1 to 3 with the reference in the middle: A at -1.5 and +1.5 pitches,
    # B at -2.5, -0.5, +0.5, +2.5, R at +-3.5 are all point-symmetric, so a
    # quadratic field sets each group by its mean squared distance
    plan = ["RBABBABR"]
    errors = gradient.k_errors(plan, SQUARE, lambda x, y: 1e-6 * x * x)
    reference = 1 - 8e-6 * 35.0**2
    bit0 = 1 - 8e-6 * 15.0**2
    bit1 = 1 - 8e-6 * (25.0**2 + 5.0**2) / 2
    expected = [bit0 / reference - 1, bit1 / reference - 1, (2 * bit0 + 4 * bit1) / 6 / reference - 1]
    assert errors == [pytest.approx(abs(value), rel=1e-9) for value in expected]


def test_a_missing_unit_fails():
    plan = list(PLAN)
    plan[1] = plan[1].replace("D", "x", 1)
    with pytest.raises(ValueError, match="group D"):
        gradient.k_errors(plan, PITCHES, linear_x)


def test_an_unknown_group_fails():
    plan = list(PLAN)
    plan[0] = "E" + plan[0][1:]
    with pytest.raises(ValueError, match="unknown group"):
        gradient.k_errors(plan, PITCHES, linear_x)


@pytest.mark.parametrize("plan", [[], ["RRAA", "xx"], ["RRAABBBBDDDDDDDD"]])
def test_a_garbled_plan_fails(plan):
    with pytest.raises(ValueError):
        gradient.k_errors(plan, SQUARE, linear_x)


def test_report_holds_every_code_three_plans_and_the_old_plan_to_code_7():
    text = gradient.report(PLAN, PITCHES)
    rows = [line.split() for line in text.splitlines() if line[:2].strip().isdigit()]
    assert [row[0] for row in rows] == [str(code) for code in range(1, 16)]
    assert all(len(row) == 10 for row in rows[:7]) and all(len(row) == 7 for row in rows[7:])
    assert "make gradient" in text
    assert "18 x 4" in text and "10.74 x 10.99" in text and "8.42 x 11.74" in text
