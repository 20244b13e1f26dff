"""Command benches of the whole channel.

Each bench prints its figures as 'name = value' for signoff and exits non-zero when a simulation
or a measure fails.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, logic_sim, measure, spice, trim, waves
from .deck import CENTRE_HZ, PERIOD, ChannelRun, Segment

ROOT = Path(__file__).resolve().parent.parent
# The measurement runs start from ngspice's operating point with RST_N low, and RST_N is released
# at RELEASE. Only the start-up bench ramps the supply: after a ramp the biquad's outputs stick
# near 0.42 V with no signal gain (see the design failures), so a ramped start would measure a
# channel that does not work. The deck's reset lift keeps the comparators decided until release,
# so the operating point converges; TRIREF's drift is still checked across every measurement.
RELEASE = 20e-6
SETTLE = {"a": 2.5e-3, "b": 1.0e-3}
PROBE_SETTLE = {"a": 2.5e-3, "b": 1.0e-3}
MEASURE_PERIODS = 2
PROBE_CODES = 8
PROBE_REACH = 2
PROBE_ROUNDS = 3
SETTLED_WINDOW = 30e-3
FIRST_WINDOW = 20e-3
# The -20 dBFS window holds only about 25 counts, so both step levels run at reltol 1e-4, where
# the spike converter's charge at each IN edge is integrated finely.
STEP_RELTOL = 1e-4
VALID_TOLERANCE = 0.2e-3
SUPPLY_RAMP = 100e-6
STARTUP_RELEASE = 1e-3
STARTUP_SPAN = {"a": 4e-3, "b": 3e-3}
STARTUP_BAND = 2e-3
CM_SPAN = 0.5e-3
TRIREF_DRIFT = 1e-3
POWER_PERIODS = {"a": 1, "b": 4}
RUN_MARGIN = 2e-6
EDGE_VECTORS = ["v(xch.cmp)", "v(xch.xrect.sqt)", "v(rect)", "v(xch.tri)", "v(xch.triref)"]
CMP, SQT, TRI, TRIREF = EDGE_VECTORS[0], EDGE_VECTORS[1], EDGE_VECTORS[3], EDGE_VECTORS[4]


class Context:
    """The corner and files that signoff hands to a command bench."""

    def __init__(self):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"missing environment: {', '.join(missing)} (run this through signoff)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.typical = self.folder / "header_tt.spice"
        self.typical.write_text(spice.typical_header(self.header.read_text()))
        self.cpu_seconds = 0.0


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


@dataclass
class Outcome:
    """What one whole-channel run gave back."""

    data: dict
    windows: list
    spikes: np.ndarray
    cpu_seconds: float
    simulated: float


def channel(context, header, vdd, band, segments, stop, name, saved, frequency=None, offset=0.0, count=False,
            release=RELEASE, supply_ramp=0.0, reltol=1e-3, max_step=0.0):
    """One whole-channel transient, with the logic run in Icarus around it.

    With count set, the spikes are found in the waveform with hysteresis, counted by the logic,
    and the two counts compared window by window; any disagreement fails the run.
    """
    folder = context.folder / name
    clocks = logic_sim.run(folder / "clock", band, release, stop)
    run = ChannelRun(
        header=header,
        netlist=context.netlist,
        root=ROOT,
        band=band,
        vdd=vdd,
        segments=segments,
        stop=stop,
        frequency=frequency or CENTRE_HZ[band],
        release=release,
        saved=saved + (["v(spike)"] if count else []),
        supply_ramp=supply_ramp,
        spike_load=count or any(segment.level != 0.0 for segment in segments) or "v(spike)" in saved,
        offset=offset,
        reltol=reltol,
        max_step=max_step,
        triclk=logic_sim.pwl_points(clocks["triclk"], vdd),
    )
    spice.run(deck.build(run), folder, name)
    seconds = spice.transient_seconds((folder / f"{name}.log").read_text())
    context.cpu_seconds += seconds
    print(f"{name}: {1e3 * stop:.3g} ms simulated in {seconds:.1f} CPU-s, {seconds / (1e3 * stop):.2f} CPU-s a ms",
          flush=True)
    data = waves.read_wrdata(folder / "waves.txt", run.saved)
    spikes = np.array([])
    windows = []
    if count:
        spikes = measure.spike_edges(data["time"], data["v(spike)"], vdd)
        print(f"{len(spikes)} spikes in the run", flush=True)
        windows = logic_sim.run(folder / "count", band, release, stop, spikes)["valid"]
        miss = logic_sim.check_counts(windows, spikes, release)
        if miss:
            raise logic_sim.LogicError(f"the logic's window counts differ from the spikes by up to {miss}")
    return Outcome(data, windows, spikes, seconds, stop)


def window_edges(data, vector, start, stop, vdd, rising):
    edges = measure.crossings(data["time"], data[vector], vdd / 2, rising)
    return edges[(edges >= start) & (edges < stop)]


def edge_report(data, start, stop, vdd, period):
    """CMP-after-SQT error of each edge, and the SQT edges themselves, in one stretch."""
    result = {}
    for rising, key in ((True, "rise"), (False, "fall")):
        compared = window_edges(data, CMP, start, stop, vdd, rising)
        square = window_edges(data, SQT, start - period, stop + period, vdd, rising)
        result[key] = measure.edge_errors(compared, square, period)
        result["sqt_" + key] = window_edges(data, SQT, start, stop, vdd, rising)
    return result


def triangle_pp(data, start, stop):
    inside = (data["time"] >= start) & (data["time"] < stop)
    if not np.any(inside):
        raise measure.MeasureError("no triangle samples in the window")
    return float(np.ptp(data[TRI][inside]))


def check_settled(data, start, stop, period):
    """TRIREF must hold still across the measurement, or the trim figures mean nothing."""
    first = measure.mean_over_periods(data["time"], data[TRIREF], start, period, 1)
    last = measure.mean_over_periods(data["time"], data[TRIREF], stop - period, period, 1)
    if abs(last - first) > TRIREF_DRIFT:
        raise measure.MeasureError(f"TRIREF moved {1e3 * (last - first):.2f} mV across the measurement")


def probe_segments(band, duty_mid, delay_mid, duty_probe, delay_probe):
    """Mid codes, then a duty probe, then a delay probe, each held for a settling period and the measure."""
    period = PERIOD[band]
    span = (1 + MEASURE_PERIODS) * period
    mid_start = RELEASE + PROBE_SETTLE[band]
    duty_start = mid_start + MEASURE_PERIODS * period
    delay_start = duty_start + span
    stop = delay_start + span + RUN_MARGIN
    segments = [
        Segment(0.0, duty_mid, delay_mid),
        Segment(duty_start, duty_mid + duty_probe, delay_mid),
        Segment(delay_start, duty_mid, delay_mid + delay_probe),
    ]
    return segments, mid_start, duty_start, delay_start, stop


def probe_once(context, band, duty_mid, delay_mid, offset, name):
    """One zero-input run at the given codes with a probe of each code: edge errors and steps."""
    period = PERIOD[band]
    duty_probe = PROBE_CODES if duty_mid + PROBE_CODES <= trim.DUTY_MAX else -PROBE_CODES
    delay_probe = PROBE_CODES if delay_mid + PROBE_CODES <= trim.DELAY_MAX else -PROBE_CODES
    segments, mid_start, duty_start, delay_start, stop = probe_segments(band, duty_mid, delay_mid, duty_probe,
                                                                        delay_probe)
    outcome = channel(context, context.typical, 1.8, band, segments, stop, name, EDGE_VECTORS, offset=offset)
    data = outcome.data
    check_settled(data, mid_start, duty_start, period)
    mid = edge_report(data, mid_start, duty_start, 1.8, period)
    duty = edge_report(data, duty_start + period, delay_start, 1.8, period)
    delay = edge_report(data, delay_start + period, stop - RUN_MARGIN, 1.8, period)
    shifts = {}
    for label, probe_edges, change in (("duty", duty, duty_probe), ("delay", delay, delay_probe)):
        for key in ("rise", "fall"):
            shift = measure.edge_errors(probe_edges["sqt_" + key], mid["sqt_" + key], period)
            shifts[f"{label}_{key}"] = shift / change
    steps = trim.EdgeSteps(shifts["duty_rise"], shifts["duty_fall"], shifts["delay_rise"], shifts["delay_fall"])
    return {
        "data": data,
        "mid": mid,
        "steps": steps,
        "pp": triangle_pp(data, mid_start, duty_start),
        "duty": measure.duty_pct(data["time"], data["v(rect)"], 1.8, mid_start, period, MEASURE_PERIODS),
    }


def probe(context, band, offset=0.0, name=None):
    """Typical trim codes of this sample, found by arithmetic from zero-input probe runs.

    The first run probes at mid codes and solves with the steps it measured there. Because a DAC's
    step varies with code, a solution more than PROBE_REACH codes from the codes probed is probed
    again there and solved with the steps updated by the secant between the two probed points, up
    to PROBE_ROUNDS runs in all.
    """
    name = name or f"probe_{band}"
    period = PERIOD[band]
    first = probe_once(context, band, trim.DUTY_MID, trim.DELAY_MID, offset, name)
    result = trim.solve_codes(first["mid"]["rise"], first["mid"]["fall"], first["steps"], period)
    at_duty, at_delay = trim.DUTY_MID, trim.DELAY_MID
    last, steps = first, first["steps"]
    for round_number in range(2, PROBE_ROUNDS + 1):
        if abs(result.duty_code - at_duty) <= PROBE_REACH and abs(result.delay_code - at_delay) <= PROBE_REACH:
            break
        moved = (result.duty_code - at_duty, result.delay_code - at_delay)
        at_duty, at_delay = result.duty_code, result.delay_code
        near = probe_once(context, band, at_duty, at_delay, offset, f"{name}_near{round_number}")
        steps = trim.secant_steps(steps, moved[0], moved[1], near["mid"]["rise"] - last["mid"]["rise"],
                                  near["mid"]["fall"] - last["mid"]["fall"])
        refined = trim.solve_codes(near["mid"]["rise"], near["mid"]["fall"], steps, period)
        result = trim.TrimResult(
            min(max(at_duty + refined.duty_code - trim.DUTY_MID, 0), trim.DUTY_MAX),
            min(max(at_delay + refined.delay_code - trim.DELAY_MID, 0), trim.DELAY_MAX),
            refined.predicted_duty_pct,
            result.in_range and refined.in_range,
        )
        last = near
    print(f"codes duty {result.duty_code} delay {result.delay_code}", flush=True)
    return {
        "codes": result,
        "steps": first["steps"],
        "error_rise": first["mid"]["rise"],
        "error_fall": first["mid"]["fall"],
        "duty_before": first["duty"],
        "offset_before": trim.offset_mv(first["mid"]["fall"] - first["mid"]["rise"], first["pp"], period),
        "pp": first["pp"],
    }


def held(context, header, vdd, band, codes, name, offset=0.0):
    """Zero-input run with fixed codes: duty, offset and triangle amplitude."""
    period = PERIOD[band]
    start = RELEASE + SETTLE[band]
    stop = start + MEASURE_PERIODS * period + RUN_MARGIN
    segments = [Segment(0.0, codes.duty_code, codes.delay_code)]
    data = channel(context, header, vdd, band, segments, stop, name, EDGE_VECTORS, offset=offset).data
    end = start + MEASURE_PERIODS * period
    check_settled(data, start, end, period)
    edges = edge_report(data, start, end, vdd, period)
    pp = triangle_pp(data, start, end)
    return {
        "duty": measure.duty_pct(data["time"], data["v(rect)"], vdd, start, period, MEASURE_PERIODS),
        "offset": trim.offset_mv(edges["fall"] - edges["rise"], pp, period),
        "pp": pp,
    }


def filter_peak(context, header, vdd, band):
    """Biquad peak frequency and differential gain there, loaded by both comparators."""
    range_level = 0.0 if band == "a" else vdd
    text = f"""huiband filter gain, range {band.upper()}
.include {header}
.include {context.netlist}
.include {ROOT}/bench/host.spice
VDD vdd 0 {vdd}
XREF vdd iref host_iref
VRANGE range 0 {range_level:.9g}
XB vdd 0 iref range ifilt itri icmp isq vdd vdd vdd bias
VTRI tri 0 {vdd / 2 + 0.1:.9g}
VTRIREF triref 0 {vdd / 2:.9g}
VITRI vdd itri 0
VCM cm 0 0.9
VINP inp_host cm dc 0 ac 0.5
VINN inn_host cm dc 0 ac 0.5 180
RINP inp_host inp 10k
RINN inn_host inn 10k
XF vdd 0 inp inn outp outn ifilt outcm vdd biquad
XC vdd 0 outp outn tri triref icmp cmptp cmptn cmp comparator
XS vdd 0 outcm outcm tri triref isq sqtp sqtn sqt comparator
.control
set num_threads=1
ac dec 400 {CENTRE_HZ[band] / 10:.9g} {CENTRE_HZ[band] * 10:.9g}
let gain = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain
.endc
.end
"""
    folder = spice.run(text, context.folder / f"gain_{band}", f"gain_{band}")
    data = waves.read_wrdata(folder / "gain.txt", ["gain"], scale="frequency")
    peak = int(np.argmax(data["gain"]))
    if peak in (0, len(data["gain"]) - 1):
        raise measure.MeasureError("the filter peak lies at the edge of the sweep")
    return float(data["frequency"][peak]), float(data["gain"][peak])


def full_scale(context, header, vdd, band, pp):
    """Differential input peak and frequency that give full scale at the comparator."""
    frequency, gain = filter_peak(context, header, vdd, band)
    report(f"fc_{band}_hz", frequency)
    report(f"gain_{band}_db", 20 * np.log10(gain))
    report(f"full_scale_{band}_mv", 0.5e3 * pp)
    return 0.5 * pp / gain, frequency


def level_window(context, header, vdd, band, codes, level, frequency, name, window_end, reltol=1e-3):
    """One run at one input level from release, and the count of the window that ends at window_end.

    Each level runs on its own from release, so two levels can run side by side. The window that
    ends 30 ms after release starts 10 ms in, when the biquad's ring has died; the first window,
    ending 20 ms in, still holds the biquad's ring-up and the triangle's settling, which lower a
    full-scale count and raise a zero-input one.
    """
    segments = [Segment(0.0, codes.duty_code, codes.delay_code, level)]
    stop = RELEASE + window_end + VALID_TOLERANCE
    outcome = channel(context, header, vdd, band, segments, stop, name, ["v(rect)"], frequency, count=True,
                      reltol=reltol)
    for when, total in outcome.windows:
        print(f"{name}: window ending {1e3 * when:.3f} ms, {total} counts", flush=True)
    report(f"{name}_cpu_s_per_ms", outcome.cpu_seconds / (1e3 * outcome.simulated))
    return measure.window_ending_at(outcome.windows, RELEASE + window_end, VALID_TOLERANCE)


def level_windows(context, header, vdd, band, codes, levels, frequency, name, window_end, reltol=1e-3):
    """Windows for several levels, one run each, two runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [
            pool.submit(level_window, context, header, vdd, band, codes, level, frequency, f"{name}_{label}",
                        window_end, reltol)
            for label, level in levels
        ]
        return [future.result() for future in futures]


def bench_trim(context, band):
    found = probe(context, band)
    codes = found["codes"]
    report("duty_code", codes.duty_code)
    report("delay_code", codes.delay_code)
    report("codes_in_range", int(codes.in_range))
    report("error_rise_pct", 100 * found["error_rise"] / PERIOD[band])
    report("error_fall_pct", 100 * found["error_fall"] / PERIOD[band])
    report("duty_step_pct", 100 * (found["steps"].duty_fall - found["steps"].duty_rise) / PERIOD[band])
    report("delay_step_pct", 100 * 0.5 * (found["steps"].delay_rise + found["steps"].delay_fall) / PERIOD[band])
    if context.corner == "tt":
        report("duty_before_pct", found["duty_before"])
        report("offset_before_mv", found["offset_before"])
    after = held(context, context.header, context.vdd, band, codes, f"held_{band}")
    report("duty_pct", after["duty"])
    report("offset_after_mv", after["offset"])
    report("triangle_pp_mv", 1e3 * after["pp"])


def bench_step(context):
    found = probe(context, "a")
    level, frequency = full_scale(context, context.header, context.vdd, "a", found["pp"])
    high, low = level_windows(context, context.header, context.vdd, "a", found["codes"],
                              [("fs", level), ("m20", 0.1 * level)], frequency, "step", SETTLED_WINDOW,
                              STEP_RELTOL)
    report("fs_counts", high)
    report("m20_counts", low)
    report("step_db", measure.ratio_db(high, low))


def bench_contrast(context):
    found = probe(context, "a")
    own = held(context, context.header, context.vdd, "a", found["codes"], "held_a")
    report("zero_duty_pct", own["duty"])
    level, frequency = full_scale(context, context.header, context.vdd, "a", own["pp"])
    full, zero = level_windows(context, context.header, context.vdd, "a", found["codes"],
                               [("fs", level), ("zero", 0.0)], frequency, "contrast", FIRST_WINDOW)
    report("fs_counts", full)
    report("zero_counts", zero)
    report("fs_over_zero_db", measure.contrast_db(full, zero))


def bench_channel_b(context):
    found = probe(context, "b")
    level, frequency = full_scale(context, context.header, context.vdd, "b", found["pp"])
    (full,) = level_windows(context, context.header, context.vdd, "b", found["codes"], [("fs", level)], frequency,
                            "channel_b", FIRST_WINDOW)
    report("fs_counts", full)


def both_bands(work):
    """Run one band's work for A and B side by side, one ngspice each, and return both results."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {band: pool.submit(work, band) for band in ("a", "b")}
        return {band: future.result() for band, future in futures.items()}


def bench_power(context):
    """Mean supply current at full scale with trimmed codes, times VDD, over whole tone periods.

    The mean is taken once the biquad has rung up, over whole tone periods, each holding a whole
    number of triangle periods. The reference's output device is on the channel's supply, so the
    reference current is counted.
    """

    def power(band):
        found = probe(context, band)
        level, frequency = full_scale(context, context.header, context.vdd, band, found["pp"])
        tone = 1.0 / frequency
        span = POWER_PERIODS[band] * tone
        start = RELEASE + SETTLE[band]
        segments = [Segment(0.0, found["codes"].duty_code, found["codes"].delay_code, level)]
        outcome = channel(context, context.header, context.vdd, band, segments, start + span + RUN_MARGIN,
                          f"power_{band}", ["i(vdd)"], frequency)
        return -measure.mean_over_periods(outcome.data["time"], outcome.data["i(vdd)"], start, span, 1)

    for band, current in both_bands(power).items():
        report(f"channel_{band}_nw", 1e9 * current * context.vdd)


def bench_startup(context):
    """Supply and reference ramp with reset held, then release: time until TRIREF has settled.

    The biquad's output common mode is compared with OUTCM over the last CM_SPAN of the run, so a
    biquad that powers up into a wrong state shows as a common-mode error.
    """
    mid = trim.TrimResult(trim.DUTY_MID, trim.DELAY_MID, float("nan"), True)
    outputs = ["v(xch.outp)", "v(xch.outn)", "v(xch.outcm)"]

    def settle(band):
        stop = STARTUP_RELEASE + STARTUP_SPAN[band]
        data = channel(
            context, context.header, context.vdd, band, [Segment(0.0, mid.duty_code, mid.delay_code)], stop,
            f"startup_{band}", [TRIREF] + outputs, release=STARTUP_RELEASE, supply_ramp=SUPPLY_RAMP,
        ).data
        time = measure.settle_time(data["time"], data[TRIREF], STARTUP_RELEASE, STARTUP_BAND, 1e-3)
        common = 0.5 * (data["v(xch.outp)"] + data["v(xch.outn)"])
        start = stop - RUN_MARGIN - CM_SPAN
        error = (measure.mean_over_periods(data["time"], common, start, CM_SPAN, 1)
                 - measure.mean_over_periods(data["time"], data["v(xch.outcm)"], start, CM_SPAN, 1))
        return time, error

    for band, (time, error) in both_bands(settle).items():
        report(f"settle_{band}_ms", 1e3 * time)
        report(f"filter_cm_err_{band}_mv", 1e3 * error)


def bench_numerics(context):
    """Zero-input duty and full-scale spike count at two solver settings, range A at mid codes.

    A sound circuit gives the same figures at reltol 1e-3 and at reltol 1e-4 with the maximum
    step halved.
    """
    period = PERIOD["a"]
    start = RELEASE + SETTLE["a"]
    zero_stop = start + MEASURE_PERIODS * period + RUN_MARGIN
    pp_run = held(context, context.header, context.vdd, "a",
                  trim.TrimResult(trim.DUTY_MID, trim.DELAY_MID, float("nan"), True), "pp_a")
    level, frequency = full_scale(context, context.header, context.vdd, "a", pp_run["pp"])
    full_stop = start + 2.0 / frequency + RUN_MARGIN
    figures = {}
    for label, reltol, scale in (("coarse", 1e-3, 1.0), ("fine", 1e-4, 0.5)):
        max_step = scale * deck.MAX_STEP["a"]
        zero = channel(context, context.header, context.vdd, "a", [Segment(0.0, trim.DUTY_MID, trim.DELAY_MID)],
                       zero_stop, f"zero_{label}", ["v(rect)"], reltol=reltol, max_step=max_step).data
        duty = measure.duty_pct(zero["time"], zero["v(rect)"], context.vdd, start, period, MEASURE_PERIODS)
        full = channel(context, context.header, context.vdd, "a",
                       [Segment(0.0, trim.DUTY_MID, trim.DELAY_MID, level)], full_stop, f"full_{label}",
                       ["v(spike)"], frequency, reltol=reltol, max_step=max_step).data
        edges = measure.spike_edges(full["time"], full["v(spike)"], context.vdd)
        spikes = int(np.sum(edges >= start))
        report(f"duty_{label}_pct", duty)
        report(f"spikes_{label}", spikes)
        figures[label] = (duty, spikes)
    report("duty_diff_pct", abs(figures["coarse"][0] - figures["fine"][0]))
    report("spike_diff", abs(figures["coarse"][1] - figures["fine"][1]))


BENCHES = {
    "trim_a": lambda context: bench_trim(context, "a"),
    "trim_b": lambda context: bench_trim(context, "b"),
    "step": bench_step,
    "contrast": bench_contrast,
    "channel_b": bench_channel_b,
    "power": bench_power,
    "startup": bench_startup,
    "numerics": bench_numerics,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one whole-channel command bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    context = Context()
    print(f"bench {arguments.bench} at {context.corner}", flush=True)
    try:
        BENCHES[arguments.bench](context)
    except (spice.SpiceError, measure.MeasureError, waves.WaveError, logic_sim.LogicError) as error:
        print(f"bench {arguments.bench} failed: {error}", file=sys.stderr, flush=True)
        return 1
    report("cpu_s", context.cpu_seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
