import pytest

from huiband import trim
from huiband.measure import MeasureError

PERIOD = 250e-6
STEP = 0.0075 * PERIOD
DELAY = 0.004 * PERIOD
# duty code up: rising edge earlier, falling edge later; delay code up: both later
STEPS = trim.EdgeSteps(-STEP / 2, STEP / 2, DELAY, DELAY)


def test_codes_cancel_a_pure_delay():
    result = trim.solve_codes(3 * DELAY, 3 * DELAY, STEPS, PERIOD)
    assert (result.duty_code, result.delay_code) == (trim.DUTY_MID, trim.DELAY_MID + 3)
    assert result.predicted_duty_pct == pytest.approx(0.0, abs=1e-9)
    assert result.in_range


def test_codes_cancel_a_pure_width_error():
    # CMP rises 2 steps' worth early and falls as late: it is wider, so SQT must widen
    result = trim.solve_codes(-2 * STEP / 2, 2 * STEP / 2, STEPS, PERIOD)
    assert (result.duty_code, result.delay_code) == (trim.DUTY_MID + 2, trim.DELAY_MID)


def test_unequal_edge_errors_in_both_orders():
    early = trim.solve_codes(-5 * STEP / 2 + 2 * DELAY, 5 * STEP / 2 + 2 * DELAY, STEPS, PERIOD)
    late = trim.solve_codes(5 * STEP / 2 + 2 * DELAY, -5 * STEP / 2 + 2 * DELAY, STEPS, PERIOD)
    assert (early.duty_code, early.delay_code) == (trim.DUTY_MID + 5, trim.DELAY_MID + 2)
    assert (late.duty_code, late.delay_code) == (trim.DUTY_MID - 5, trim.DELAY_MID + 2)


def test_unequal_dac_steps_in_both_orders():
    # the duty DAC moves the rising edge twice as far as the falling edge, then the other way round
    rise_heavy = trim.EdgeSteps(-STEP, STEP / 2, DELAY, DELAY)
    fall_heavy = trim.EdgeSteps(-STEP / 2, STEP, DELAY, DELAY)
    error_rise, error_fall = -4 * STEP + DELAY, 2 * STEP + DELAY
    first = trim.solve_codes(error_rise, error_fall, rise_heavy, PERIOD)
    assert (first.duty_code, first.delay_code) == (trim.DUTY_MID + 4, trim.DELAY_MID + 1)
    assert first.predicted_duty_pct == pytest.approx(0.0, abs=1e-9)
    swapped = trim.solve_codes(-2 * STEP + DELAY, 4 * STEP + DELAY, fall_heavy, PERIOD)
    assert (swapped.duty_code, swapped.delay_code) == (trim.DUTY_MID + 4, trim.DELAY_MID + 1)
    # the steps of the other edge give another delay code (exact solution 4, -2.75)
    crossed = trim.solve_codes(error_rise, error_fall, fall_heavy, PERIOD)
    assert crossed.duty_code == trim.DUTY_MID + 4
    assert crossed.delay_code in (trim.DELAY_MID - 3, trim.DELAY_MID - 2)


def test_rounding_picks_the_smaller_residual():
    result = trim.solve_codes(0.3 * DELAY, 0.3 * DELAY, STEPS, PERIOD)
    assert result.delay_code == trim.DELAY_MID
    assert result.predicted_duty_pct == pytest.approx(100 * 0.6 * DELAY / PERIOD)
    result = trim.solve_codes(0.7 * DELAY, 0.7 * DELAY, STEPS, PERIOD)
    assert result.delay_code == trim.DELAY_MID + 1


def test_codes_outside_the_range_are_clamped_and_flagged():
    result = trim.solve_codes(40 * DELAY, 40 * DELAY, STEPS, PERIOD)
    assert result.delay_code == trim.DELAY_MAX
    assert not result.in_range


def test_dependent_steps_are_refused():
    with pytest.raises(MeasureError):
        trim.solve_codes(1e-6, 1e-6, trim.EdgeSteps(DELAY, DELAY, DELAY, DELAY), PERIOD)


def test_steps_from_probe_sign():
    assert trim.steps_from_probe(10e-6, 20e-6, 7e-6, 23e-6, 8) == pytest.approx((-3e-6 / 8, 3e-6 / 8))
    with pytest.raises(MeasureError):
        trim.steps_from_probe(0, 0, 1, 1, 0)


def test_offset_from_width_error():
    # a width error of 1 % of T on a 200 mV triangle is 2 mV
    assert trim.offset_mv(0.01 * PERIOD, 0.2, PERIOD) == pytest.approx(2.0)
    assert trim.offset_mv(-0.01 * PERIOD, 0.2, PERIOD) == pytest.approx(-2.0)


def test_secant_steps_keep_a_linear_dacs_steps():
    steps = trim.EdgeSteps(-1e-6, 1e-6, 2e-6, 2e-6)
    # a linear DAC: moving by x lowers the errors by J x
    rise_change = -(steps.duty_rise * 3 + steps.delay_rise * -2)
    fall_change = -(steps.duty_fall * 3 + steps.delay_fall * -2)
    updated = trim.secant_steps(steps, 3, -2, rise_change, fall_change)
    for name in ("duty_rise", "duty_fall", "delay_rise", "delay_fall"):
        assert getattr(updated, name) == pytest.approx(getattr(steps, name), rel=1e-12)


def test_secant_steps_follow_the_span_crossed():
    # the duty step measured at mid is twice the step over the span actually crossed
    measured = trim.EdgeSteps(-2e-6, 2e-6, 2e-6, 2e-6)
    crossed = trim.EdgeSteps(-1e-6, 1e-6, 2e-6, 2e-6)
    rise_change = -(crossed.duty_rise * -10)
    fall_change = -(crossed.duty_fall * -10)
    updated = trim.secant_steps(measured, -10, 0, rise_change, fall_change)
    assert updated.duty_rise == pytest.approx(-1e-6)
    assert updated.duty_fall == pytest.approx(1e-6)
    assert updated.delay_rise == pytest.approx(2e-6)
    assert updated.delay_fall == pytest.approx(2e-6)


def test_secant_steps_need_a_move():
    with pytest.raises(MeasureError):
        trim.secant_steps(trim.EdgeSteps(-1e-6, 1e-6, 2e-6, 2e-6), 0, 0, 1e-6, 1e-6)
