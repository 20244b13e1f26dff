"""Behavioural model of one huiband channel: filter, natural-sampling PWM, XOR, IAF, windows."""

import math
from dataclasses import dataclass

import numpy as np

WINDOW = 20e-3


@dataclass
class Parameters:
    """Block figures, each taken from a block simulation at one corner."""

    centre_hz: float  # biquad peak frequency
    q: float  # biquad quality factor
    gain: float  # differential gain at the peak, input to comparator
    period: float  # triangle period T
    triangle_pp: float  # triangle peak-to-peak, V
    slope_error: float  # rising half-period over T/2, minus 1
    offset: float  # comparator input offset, V
    delay: float  # comparator delay on the triangle slope, s
    hysteresis: float  # comparator hysteresis, V
    width_residual: float  # SQT width minus CMP width at zero input after trim, s
    delay_residual: float  # SQT mean edge minus CMP mean edge at zero input after trim, s
    counts_per_duty: float  # window count for a RECT duty of 1, dead time aside
    dead_time: float  # IAF reset time, s
    spike_rate_on: float  # spike rate while RECT is high, 1/s
    noise_rms: float  # comparator-input noise, V rms, from .noise


def biquad(frequency, parameters):
    """H(jw) = K (w0/Q) s / (s^2 + (w0/Q) s + w0^2)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * math.pi * parameters.centre_hz
    return parameters.gain * (w0 / parameters.q) * s / (s * s + (w0 / parameters.q) * s + w0 * w0)


def triangle(time, parameters):
    """Triangle about its mean, lowest at t = 0, rising for T/2 (1 + slope error)."""
    period = parameters.period
    rise = 0.5 * period * (1 + parameters.slope_error)
    phase = np.mod(time, period)
    half = parameters.triangle_pp
    up = -half / 2 + half * phase / rise
    down = half / 2 - half * (phase - rise) / (period - rise)
    return np.where(phase < rise, up, down)


def comparator(time, signal, parameters):
    """CMP high while signal plus offset lies above the triangle, with hysteresis, then delayed."""
    difference = signal + parameters.offset - triangle(time, parameters)
    state = np.empty(len(time), dtype=bool)
    level = difference[0] > 0
    half = parameters.hysteresis / 2
    for index, value in enumerate(difference):
        if level and value < -half:
            level = False
        elif not level and value > half:
            level = True
        state[index] = level
    step = time[1] - time[0]
    shift = int(round(parameters.delay / step))
    return np.concatenate((np.full(shift, state[0]), state[: len(state) - shift]))


def square(time, parameters):
    """SQT: high for the half period centred on the triangle's minimum, moved by the trim residuals."""
    period = parameters.period
    rise = -period / 4 + parameters.delay_residual - parameters.width_residual / 2
    fall = period / 4 + parameters.delay_residual + parameters.width_residual / 2
    phase = np.mod(time - rise, period)
    return phase < (fall - rise)


def window_count(amplitude, frequency, parameters, seed=1, step=None):
    """Window count for a differential input tone of the given peak, over one 20 ms window.

    The count is the spike rate times the time RECT is high, with the IAF's dead time taken
    off each spike: counts = G d / (1 + r t_dead), where r is the on-state spike rate.
    """
    step = step or parameters.period / 2000
    time = np.arange(0.0, WINDOW, step)
    peak = amplitude * abs(complex(biquad(frequency, parameters)))
    phase = np.angle(complex(biquad(frequency, parameters)))
    random = np.random.default_rng(seed)
    signal = peak * np.sin(2 * math.pi * frequency * time + phase) + random.normal(0.0, parameters.noise_rms, len(time))
    rect = comparator(time, signal, parameters) ^ square(time, parameters)
    duty = float(np.mean(rect))
    return parameters.counts_per_duty * duty / (1 + parameters.spike_rate_on * parameters.dead_time)


def full_scale_input(parameters):
    """Differential input peak at the centre frequency that reaches half the triangle at the comparator."""
    return 0.5 * parameters.triangle_pp / abs(complex(biquad(parameters.centre_hz, parameters)))


def count_db(count):
    """Counts quoted in dB as 20 log10, with a count below 1 read as 1."""
    return 20 * math.log10(max(count, 1.0))


def sweep(parameters, frequencies, levels_dbfs, seed=1):
    """Window counts over frequency and level, levels in dB against full scale at fc."""
    reference = full_scale_input(parameters)
    return np.array(
        [[window_count(reference * 10 ** (level / 20), frequency, parameters, seed) for frequency in frequencies]
         for level in levels_dbfs]
    )
