"""Trim code arithmetic for the square-wave chain."""

import itertools
import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

DUTY_MID = 32
DUTY_MAX = 63
DELAY_MID = 16
DELAY_MAX = 31


@dataclass
class EdgeSteps:
    """Shift of the SQT edges for one code step, in seconds (positive is later)."""

    duty_rise: float
    duty_fall: float
    delay_rise: float
    delay_fall: float


@dataclass
class TrimResult:
    duty_code: int
    delay_code: int
    predicted_duty_pct: float
    in_range: bool


def steps_from_probe(mid_rise, mid_fall, probe_rise, probe_fall, code_change):
    """Edge shift for one code from a probe segment against the mid-code segment."""
    if code_change == 0:
        raise MeasureError("a probe must change its code")
    return (probe_rise - mid_rise) / code_change, (probe_fall - mid_fall) / code_change


def residual_duty_pct(error_rise, error_fall, steps, duty_offset, delay_offset, period):
    """Zero-input XOR duty left when the SQT edges move by the given code offsets."""
    rise = error_rise - duty_offset * steps.duty_rise - delay_offset * steps.delay_rise
    fall = error_fall - duty_offset * steps.duty_fall - delay_offset * steps.delay_fall
    return 100.0 * (abs(rise) + abs(fall)) / period


def solve_codes(error_rise, error_fall, steps, period):
    """Codes that bring the SQT edges onto the CMP edges.

    error_rise and error_fall are the times by which each CMP edge follows its SQT edge at mid
    codes, so each SQT edge must move by that much. The two-by-two system is solved exactly, and
    the four integer neighbours of its solution are tried against the duty they leave.
    """
    matrix = np.array([[steps.duty_rise, steps.delay_rise], [steps.duty_fall, steps.delay_fall]])
    if abs(np.linalg.det(matrix)) < 1e-6 * np.max(np.abs(matrix)) ** 2:
        raise MeasureError(f"duty and delay steps are not independent: {steps}")
    duty_exact, delay_exact = np.linalg.solve(matrix, [error_rise, error_fall])
    candidates = []
    for duty_offset, delay_offset in itertools.product(
        (math.floor(duty_exact), math.ceil(duty_exact)), (math.floor(delay_exact), math.ceil(delay_exact))
    ):
        duty_code = min(max(DUTY_MID + duty_offset, 0), DUTY_MAX)
        delay_code = min(max(DELAY_MID + delay_offset, 0), DELAY_MAX)
        residual = residual_duty_pct(
            error_rise, error_fall, steps, duty_code - DUTY_MID, delay_code - DELAY_MID, period
        )
        candidates.append((residual, duty_code, delay_code))
    residual, duty_code, delay_code = min(candidates)
    in_range = 0 <= DUTY_MID + duty_exact <= DUTY_MAX and 0 <= DELAY_MID + delay_exact <= DELAY_MAX
    return TrimResult(duty_code, delay_code, residual, bool(in_range))


def secant_steps(steps, duty_move, delay_move, change_rise, change_fall):
    """Edge steps updated by the secant between two probed code pairs (Broyden's rank-one update).

    The codes moved by duty_move and delay_move between the two probe runs, and the CMP-after-SQT
    errors changed by change_rise and change_fall. Moving the codes by x moves the SQT edges by
    J x, which lowers the errors by as much, so the updated J is the nearest one to the old that
    satisfies J x = -change. Where a DAC's step varies with code, this follows the span actually
    crossed rather than the step at either end.
    """
    move = np.array([duty_move, delay_move], dtype=float)
    if not np.any(move):
        raise MeasureError("a secant needs the codes to move")
    old = np.array([[steps.duty_rise, steps.delay_rise], [steps.duty_fall, steps.delay_fall]])
    target = -np.array([change_rise, change_fall], dtype=float)
    new = old + np.outer(target - old @ move, move) / (move @ move)
    return EdgeSteps(new[0, 0], new[1, 0], new[0, 1], new[1, 1])


def offset_mv(width_error, triangle_pp, period):
    """Input-referred offset from the CMP-over-SQT width error: a width change of T is Vpp."""
    return 1e3 * width_error * triangle_pp / period
