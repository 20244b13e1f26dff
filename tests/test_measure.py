import math

import numpy as np
import pytest

from huiband import measure

VDD = 1.8


def square(period, high, delay, periods, edge=2e-9, points=4000):
    """A square wave of given high time and delay, sampled densely, with linear edges."""
    time = np.linspace(0, periods * period, periods * points + 1)
    phase = (time - delay) % period
    value = np.where(phase < high, VDD, 0.0)
    return time, value


def test_crossings_find_rising_and_falling_edges_in_order():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert measure.crossings(time, value, 0.9, True) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.9, False) == pytest.approx([2.5])


def test_duty_of_a_known_square():
    period = 250e-6
    time, value = square(period, 0.0318 * period, 10e-6, 6)
    assert measure.duty_pct(time, value, VDD, period, period, 4) == pytest.approx(3.18, abs=0.01)


def test_duty_counts_whole_periods_only():
    period = 62.5e-6
    time, value = square(period, 0.25 * period, 0.0, 6)
    for start in (0.0, 0.3 * period, 0.71 * period):
        assert measure.duty_pct(time, value, VDD, start, period, 3) == pytest.approx(25.0, abs=0.05)


def test_duty_refuses_periods_outside_the_run():
    period = 250e-6
    time, value = square(period, 0.5 * period, 0.0, 2)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(time, value, VDD, period, period, 4)


def test_window_ending_at_picks_the_pulse_after_the_end():
    windows = [(20.01e-3, 310), (30.01e-3, 305), (40.01e-3, 31)]
    assert measure.window_ending_at(windows, 30e-3, 0.2e-3) == 305
    assert measure.window_ending_at(windows, 40e-3, 0.2e-3) == 31
    with pytest.raises(measure.MeasureError):
        measure.window_ending_at(windows, 50e-3, 0.2e-3)


def test_ratio_db_of_a_twentyfold_step():
    assert measure.ratio_db(300, 30) == pytest.approx(20.0)
    assert measure.ratio_db(300, 15) == pytest.approx(20 + 20 * math.log10(2))
    assert measure.ratio_db(30, 300) == pytest.approx(-20.0)


def test_ratio_db_refuses_an_empty_window():
    with pytest.raises(measure.MeasureError):
        measure.ratio_db(300, 0)


def test_contrast_with_a_zero_count_uses_one():
    assert measure.contrast_db(300, 0) == pytest.approx(20 * math.log10(300))
    assert measure.contrast_db(300, 1) == pytest.approx(20 * math.log10(300))
    assert measure.contrast_db(300, 30) == pytest.approx(20.0)


def test_contrast_refuses_no_full_scale_counts():
    with pytest.raises(measure.MeasureError):
        measure.contrast_db(0, 5)
    with pytest.raises(measure.MeasureError):
        measure.contrast_db(100, -1)


def test_edge_errors_sign_and_wrap():
    period = 250e-6
    square_edges = np.array([0.0, 1.0, 2.0, 3.0]) * period
    assert measure.edge_errors(square_edges + 3e-6, square_edges, period) == pytest.approx(3e-6)
    assert measure.edge_errors(square_edges - 3e-6, square_edges, period) == pytest.approx(-3e-6)
    assert measure.edge_errors(square_edges[1:] + period - 2e-6, square_edges[:2], period) == pytest.approx(-2e-6)


def test_edge_errors_refuse_no_edges():
    with pytest.raises(measure.MeasureError):
        measure.edge_errors([], [1.0], 1.0)


def test_settle_time_of_a_known_decay():
    time = np.linspace(0, 10e-3, 10001)
    value = 0.9 + 0.05 * np.exp(-(time - 1e-3) / 1e-3) * (time >= 1e-3)
    # 50 mV decays to 2 mV after ln(25) time constants
    assert measure.settle_time(time, value, 1e-3, 2e-3, 1e-3) == pytest.approx(1e-3 * math.log(25), rel=0.01)


def test_settle_time_is_zero_when_always_settled():
    time = np.linspace(0, 5e-3, 501)
    assert measure.settle_time(time, np.full_like(time, 0.9), 1e-3, 2e-3, 1e-3) == 0.0


def test_settle_time_refuses_a_value_that_never_settles():
    time = np.linspace(0, 5e-3, 501)
    value = 0.9 + 0.01 * np.sign(np.sin(2 * np.pi * 1e3 * time))
    value[-1] = 1.5
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1e-3, 2e-3, 1e-3)


def spike_train(starts, width=150e-9, step=10e-9, stop=None):
    """A SPIKE waveform: full-swing pulses with 2 ns edges, sampled every 10 ns."""
    stop = stop or starts[-1] + 1e-6
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDD
    return time, value


def test_spike_edges_find_a_known_train():
    starts = [1e-6 + index * 66.7e-6 for index in range(30)]
    time, value = spike_train(starts)
    edges = measure.spike_edges(time, value, VDD)
    assert len(edges) == 30
    assert edges == pytest.approx(starts, abs=20e-9)


def test_spike_edges_ignore_ringing_and_runts():
    time, value = spike_train([1e-6, 5e-6])
    # ringing down to mid-supply inside the first pulse, and a runt that never reaches 0.7 VDD
    value[(time >= 1.05e-6) & (time < 1.08e-6)] = 0.5 * VDD
    value[(time >= 3e-6) & (time < 3.1e-6)] = 0.6 * VDD
    assert len(measure.spike_edges(time, value, VDD)) == 2


def test_spike_edges_keep_two_pulses_that_return_low():
    # two pulses 60 ns apart that return to VSS between them are two edges
    time, value = spike_train([1e-6, 1.06e-6], width=30e-9)
    assert len(measure.spike_edges(time, value, VDD)) == 2


def test_spike_edges_refuse_a_garbled_waveform():
    time, value = spike_train([1e-6])
    value[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spike_edges(time, value, VDD)
    with pytest.raises(measure.MeasureError):
        measure.spike_edges(time[:10], value[:9], VDD)
