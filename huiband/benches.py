"""Command benches of the whole channel.

Each bench prints its figures as 'name = value' for signoff and exits non-zero when a simulation
or a measure fails.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import deck, logic_sim, measure, spice, trim, waves
from .deck import CENTRE_HZ, PERIOD, ChannelRun, Segment

ROOT = Path(__file__).resolve().parent.parent
RELEASE = 20e-6
SETTLE_PERIODS = 3
MEASURE_PERIODS = 3
PROBE_CODES = 8
LEVEL_CHANGE = 30e-3
VALID_TOLERANCE = 0.2e-3
OFFSET_CASE = 40e-3
POWER_SETTLE = {"a": 6e-3, "b": 2e-3}
SUPPLY_RAMP = 100e-6
STARTUP_RELEASE = 1e-3
STARTUP_SPAN = 4e-3
EDGE_VECTORS = ["v(xch.cmp)", "v(xch.sqt)", "v(rect)", "v(xch.tri)"]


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


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def channel(context, header, vdd, band, segments, stop, name, saved, frequency=None, offset=0.0, count=False,
            release=RELEASE, supply_ramp=0.0):
    """One whole-channel transient, with the logic run in Icarus around it.

    Returns the saved waveforms, and the window counts when count is set.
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
        offset=offset,
        triclk=logic_sim.pwl_points(clocks["triclk"], vdd),
        sqr=logic_sim.pwl_points(clocks["sqr"], vdd),
    )
    spice.run(deck.build(run), folder, name)
    data = waves.read_wrdata(folder / "waves.txt", run.saved)
    if not count:
        return data, None
    spikes = measure.crossings(data["time"], data["v(spike)"], vdd / 2, True)
    print(f"{len(spikes)} spikes in the run", flush=True)
    counted = logic_sim.run(folder / "count", band, release, stop, spikes)["valid"]
    return data, counted


def window_edges(data, vector, start, stop, vdd, rising):
    edges = measure.crossings(data["time"], data[vector], vdd / 2, rising)
    return edges[(edges >= start) & (edges < stop)]


def edge_report(data, start, stop, vdd, period):
    """CMP-after-SQT error of each edge, and the SQT edges themselves, in one stretch."""
    result = {}
    for rising, key in ((True, "rise"), (False, "fall")):
        compared = window_edges(data, "v(xch.cmp)", start, stop, vdd, rising)
        square = window_edges(data, "v(xch.sqt)", start - period, stop + period, vdd, rising)
        result[key] = measure.edge_errors(compared, square, period)
        result["sqt_" + key] = window_edges(data, "v(xch.sqt)", start, stop, vdd, rising)
    return result


def triangle_pp(data, start, stop):
    inside = (data["time"] >= start) & (data["time"] < stop)
    if not np.any(inside):
        raise measure.MeasureError("no triangle samples in the window")
    return float(np.ptp(data["v(xch.tri)"][inside]))


def probe(context, band, offset=0.0, name=None):
    """Typical zero-input run at mid codes with a duty probe and a delay probe, and the codes."""
    period = PERIOD[band]
    mid_start = RELEASE + SETTLE_PERIODS * period
    duty_start = mid_start + MEASURE_PERIODS * period
    delay_start = duty_start + (MEASURE_PERIODS + 1) * period
    stop = delay_start + (MEASURE_PERIODS + 1) * period
    segments = [
        Segment(0.0, trim.DUTY_MID, trim.DELAY_MID),
        Segment(duty_start, trim.DUTY_MID + PROBE_CODES, trim.DELAY_MID),
        Segment(delay_start, trim.DUTY_MID, trim.DELAY_MID + PROBE_CODES),
    ]
    data, _ = channel(
        context, context.typical, 1.8, band, segments, stop, name or f"probe_{band}", EDGE_VECTORS, offset=offset
    )
    mid = edge_report(data, mid_start, duty_start, 1.8, period)
    duty = edge_report(data, duty_start + period, delay_start, 1.8, period)
    delay = edge_report(data, delay_start + period, stop, 1.8, period)
    shifts = {}
    for name, probe_edges in (("duty", duty), ("delay", delay)):
        for key in ("rise", "fall"):
            shift = measure.edge_errors(probe_edges["sqt_" + key], mid["sqt_" + key], period)
            shifts[f"{name}_{key}"] = shift / PROBE_CODES
    steps = trim.EdgeSteps(shifts["duty_rise"], shifts["duty_fall"], shifts["delay_rise"], shifts["delay_fall"])
    result = trim.solve_codes(mid["rise"], mid["fall"], steps, period)
    pp = triangle_pp(data, mid_start, duty_start)
    rect = data["v(rect)"]
    return {
        "codes": result,
        "steps": steps,
        "error_rise": mid["rise"],
        "error_fall": mid["fall"],
        "duty_before": measure.duty_pct(data["time"], rect, 1.8, mid_start, period, MEASURE_PERIODS),
        "offset_before": trim.offset_mv(mid["fall"] - mid["rise"], pp, period),
        "pp": pp,
    }


def held(context, header, vdd, band, codes, name, offset=0.0):
    """Zero-input run with fixed codes: duty, offset and triangle amplitude."""
    period = PERIOD[band]
    start = RELEASE + SETTLE_PERIODS * period
    stop = start + MEASURE_PERIODS * period
    segments = [Segment(0.0, codes.duty_code, codes.delay_code)]
    data, _ = channel(context, header, vdd, band, segments, stop, name, EDGE_VECTORS, offset=offset)
    edges = edge_report(data, start, stop, vdd, period)
    pp = triangle_pp(data, start, stop)
    return {
        "duty": measure.duty_pct(data["time"], data["v(rect)"], vdd, start, period, MEASURE_PERIODS),
        "offset": trim.offset_mv(edges["fall"] - edges["rise"], pp, period),
        "pp": pp,
    }


def filter_peak(context, header, vdd, band):
    """Biquad peak frequency and differential gain there, loaded by the comparator."""
    range_level = 0.0 if band == "a" else vdd
    text = f"""huiband filter gain, range {band.upper()}
.include {header}
.include {context.netlist}
.include {ROOT}/bench/host.spice
VDD vdd 0 {vdd:.9g}
XREF vdd iref host_iref
VRANGE range 0 {range_level:.9g}
XB vdd 0 iref range ifilt itri icmp vdd vdd vdd vdd bias
VTRI tri 0 {vdd / 2 + 0.1:.9g}
VTRIREF triref 0 {vdd / 2:.9g}
VITRI vdd itri 0
VCM cm 0 0.9
VINP inp_host cm dc 0 ac 0.5
VINN inn_host cm dc 0 ac 0.5 180
RINP inp_host inp 10k
RINN inn_host inn 10k
XF vdd 0 inp inn outp outn ifilt outcm biquad
XC vdd 0 outp outn tri triref icmp trimp trimn cmp comparator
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


def level_windows(context, header, vdd, band, codes, levels, frequency, name):
    """Hold each level for 30 ms on the window grid and read one window for each.

    Each figure comes from the window that starts 10 ms after its level starts, so the biquad's
    ring has died.
    """
    segments = [
        Segment(RELEASE + index * LEVEL_CHANGE if index else 0.0, codes.duty_code, codes.delay_code, level)
        for index, level in enumerate(levels)
    ]
    stop = RELEASE + len(levels) * LEVEL_CHANGE + VALID_TOLERANCE
    _, counted = channel(context, header, vdd, band, segments, stop, name, ["v(rect)"], frequency, count=True)
    for when, total in counted:
        print(f"window ending {1e3 * when:.3f} ms: {total} counts", flush=True)
    return [
        measure.window_ending_at(counted, RELEASE + (index + 1) * LEVEL_CHANGE, VALID_TOLERANCE)
        for index in range(len(levels))
    ]


def bench_trim(context, band):
    found = probe(context, band)
    codes = found["codes"]
    report("duty_code", codes.duty_code)
    report("delay_code", codes.delay_code)
    report("codes_in_range", int(codes.in_range))
    report("error_rise_pct", 100 * found["error_rise"] / PERIOD[band])
    report("error_fall_pct", 100 * found["error_fall"] / PERIOD[band])
    if context.corner == "tt":
        report("duty_before_pct", found["duty_before"])
        report("offset_before_mv", found["offset_before"])
    after = held(context, context.header, context.vdd, band, codes, f"held_{band}")
    report("duty_pct", after["duty"])
    report("offset_after_mv", after["offset"])
    report("triangle_pp_mv", 1e3 * after["pp"])


def full_scale(context, header, vdd, band, pp):
    """Differential input peak and frequency that give full scale at the comparator."""
    frequency, gain = filter_peak(context, header, vdd, band)
    report(f"fc_{band}_hz", frequency)
    report(f"gain_{band}_db", 20 * np.log10(gain))
    return 0.5 * pp / gain, frequency


def bench_step(context):
    found = probe(context, "a")
    level, frequency = full_scale(context, context.header, context.vdd, "a", found["pp"])
    high, low = level_windows(
        context, context.header, context.vdd, "a", found["codes"], [level, 0.1 * level], frequency, "step"
    )
    report("fs_counts", high)
    report("m20_counts", low)
    report("step_db", measure.ratio_db(high, low))


def bench_contrast(context):
    found = probe(context, "a")
    own = held(context, context.header, context.vdd, "a", found["codes"], "held_a")
    report("zero_duty_pct", own["duty"])
    level, frequency = full_scale(context, context.header, context.vdd, "a", own["pp"])
    full, zero = level_windows(
        context, context.header, context.vdd, "a", found["codes"], [level, 0.0], frequency, "contrast"
    )
    report("fs_counts", full)
    report("zero_counts", zero)
    report("fs_over_zero_db", measure.contrast_db(full, zero))


def bench_channel_b(context):
    found = probe(context, "b")
    level, frequency = full_scale(context, context.header, context.vdd, "b", found["pp"])
    (full,) = level_windows(
        context, context.header, context.vdd, "b", found["codes"], [level], frequency, "channel_b"
    )
    report("fs_counts", full)


def both_bands(work):
    """Run one band's work for A and B side by side, one ngspice each, and return both results."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {band: pool.submit(work, band) for band in ("a", "b")}
        return {band: future.result() for band, future in futures.items()}


def bench_power(context):
    """Mean supply current at full scale times VDD, over whole tone and triangle periods.

    The mean is taken after the biquad has rung up (over three of its 2Q/w0 time constants), over
    one tone period, which holds eight triangle periods. The reference's output device is on the
    channel's supply, so the reference current is counted.
    """
    mid = trim.TrimResult(trim.DUTY_MID, trim.DELAY_MID, float("nan"), True)

    def power(band):
        own = held(context, context.header, context.vdd, band, mid, f"held_{band}")
        level, frequency = full_scale(context, context.header, context.vdd, band, own["pp"])
        span = 8 * PERIOD[band]
        start = RELEASE + POWER_SETTLE[band]
        segments = [Segment(0.0, mid.duty_code, mid.delay_code, level)]
        data, _ = channel(
            context, context.header, context.vdd, band, segments, start + span, f"power_{band}", ["i(vdd)"],
            frequency,
        )
        return -measure.mean_over_periods(data["time"], data["i(vdd)"], start, span, 1)

    for band, current in both_bands(power).items():
        report(f"channel_{band}_nw", 1e9 * current * context.vdd)


def bench_offset_held(context):
    """A 40 mV comparator offset in each polarity, trimmed at typical and held at this corner."""
    for sign, label in ((1, "pos"), (-1, "neg")):
        offset = sign * OFFSET_CASE
        found = probe(context, "a", offset, f"probe_{label}")
        report(f"duty_code_{label}", found["codes"].duty_code)
        report(f"codes_in_range_{label}", int(found["codes"].in_range))
        after = held(context, context.header, context.vdd, "a", found["codes"], f"held_{label}", offset)
        report(f"duty_{label}_pct", after["duty"])


def bench_startup(context):
    """Supply and reference ramp with reset held, then release: time until TRIREF has settled."""
    mid = trim.TrimResult(trim.DUTY_MID, trim.DELAY_MID, float("nan"), True)

    def settle(band):
        stop = STARTUP_RELEASE + STARTUP_SPAN
        data, _ = channel(
            context, context.header, context.vdd, band, [Segment(0.0, mid.duty_code, mid.delay_code)], stop,
            f"startup_{band}", ["v(xch.triref)"], release=STARTUP_RELEASE, supply_ramp=SUPPLY_RAMP,
        )
        return measure.settle_time(data["time"], data["v(xch.triref)"], STARTUP_RELEASE, 2e-3, 1e-3)

    for band, time in both_bands(settle).items():
        report(f"settle_{band}_ms", 1e3 * time)


BENCHES = {
    "trim_a": lambda context: bench_trim(context, "a"),
    "trim_b": lambda context: bench_trim(context, "b"),
    "step": bench_step,
    "contrast": bench_contrast,
    "channel_b": bench_channel_b,
    "power": bench_power,
    "offset_held": bench_offset_held,
    "startup": bench_startup,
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
