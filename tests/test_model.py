import math

import numpy as np
import pytest

from model import channel_model as cm


def ideal(**changes):
    values = dict(
        centre_hz=500.0, q=3.0, gain=1.0, period=250e-6, triangle_pp=0.2, slope_error=0.0, offset=0.0,
        delay=0.0, hysteresis=0.0, width_residual=0.0, delay_residual=0.0, counts_per_duty=300 * math.pi,
        dead_time=0.0, spike_rate_on=47e3, noise_rms=0.0,
    )
    values.update(changes)
    return cm.Parameters(**values)


def test_biquad_peak_and_q():
    parameters = ideal()
    assert abs(cm.biquad(500.0, parameters)) == pytest.approx(1.0)
    # the -3 dB points of a Q of 3 lie at fc (sqrt(1 + 1/4Q^2) +- 1/2Q)
    upper = 500.0 * (math.sqrt(1 + 1 / 36) + 1 / 6)
    assert abs(cm.biquad(upper, parameters)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_full_scale_gives_one_over_pi_duty():
    parameters = ideal()
    count = cm.window_count(cm.full_scale_input(parameters), 500.0, parameters)
    assert count == pytest.approx(300.0, rel=0.01)


def test_minus_twenty_dbfs_is_twenty_db_down():
    parameters = ideal()
    full = cm.window_count(cm.full_scale_input(parameters), 500.0, parameters)
    low = cm.window_count(0.1 * cm.full_scale_input(parameters), 500.0, parameters)
    assert cm.count_db(full) - cm.count_db(low) == pytest.approx(20.0, abs=0.2)


def test_zero_input_counts_follow_the_delay_residual():
    # an SQT edge 1 % of T late on both edges leaves 2 % duty
    parameters = ideal(delay_residual=0.01 * 250e-6)
    assert cm.window_count(0.0, 500.0, parameters) == pytest.approx(0.02 * 300 * math.pi, rel=0.02)


def test_offset_widens_cmp_by_offset_over_vpp():
    # 2 mV on 200 mV pp widens CMP by 1 % of T, so the XOR duty is 1 %
    parameters = ideal(offset=2e-3)
    assert cm.window_count(0.0, 500.0, parameters) == pytest.approx(0.01 * 300 * math.pi, rel=0.03)
    negative = ideal(offset=-2e-3)
    assert cm.window_count(0.0, 500.0, negative) == pytest.approx(0.01 * 300 * math.pi, rel=0.03)


def test_dead_time_lowers_the_count():
    parameters = ideal(dead_time=1e-6)
    full = cm.window_count(cm.full_scale_input(parameters), 500.0, parameters)
    assert full == pytest.approx(300.0 / (1 + 47e3 * 1e-6), rel=0.01)


def test_twice_fc_is_rejected_by_the_filter():
    parameters = ideal()
    reference = cm.full_scale_input(parameters)
    at_fc = cm.window_count(reference, 500.0, parameters)
    at_twice = cm.window_count(reference, 1000.0, parameters)
    expected = 20 * math.log10(1 / abs(cm.biquad(1000.0, parameters)))
    assert cm.count_db(at_fc) - cm.count_db(at_twice) == pytest.approx(expected, abs=0.3)
