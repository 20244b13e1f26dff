"""Whole-channel decks for the command benches."""

from dataclasses import dataclass, field
from pathlib import Path

CLOCK_HZ = 64.0e3
PERIOD = {"a": 16 / CLOCK_HZ, "b": 4 / CLOCK_HZ}
CENTRE_HZ = {"a": 500.0, "b": 2000.0}
PIN_EDGE = 10e-9
LEVEL_EDGE = 20e-6


@dataclass
class Segment:
    """From start on, these codes and this differential input peak hold."""

    start: float
    duty_code: int
    delay_code: int
    level: float = 0.0


@dataclass
class ChannelRun:
    header: Path
    netlist: Path
    root: Path
    band: str
    vdd: float
    segments: list
    stop: float
    frequency: float = 500.0
    release: float = 20e-6
    saved: list = field(default_factory=lambda: ["v(rect)"])
    step: float = 0.5e-6
    max_step: float = 0.0
    reltol: float = 1e-3
    offset: float = 0.0
    supply_ramp: float = 0.0
    triclk: list = field(default_factory=lambda: [(0.0, 0.0)])


def channel_text(root, offset):
    """The channel netlist, with a test offset in series with the comparator's INP if asked.

    The offset stands for the comparator's own input offset in the held-code runs, and is never
    part of the product.
    """
    text = (Path(root) / "circuit" / "channel.spice").read_text()
    if offset == 0.0:
        return text
    instance = "XCMP VDD VSS OUTP OUTN "
    if text.count(instance) != 1:
        raise ValueError("channel netlist has no single comparator instance to offset")
    text = text.replace(instance, "XCMP VDD VSS OUTP_TEST OUTN ")
    return text.replace(".ends channel", f"VTESTOFFSET OUTP_TEST OUTP {offset:.9g}\n.ends channel")


def stepped(segments, value_of, edge):
    """PWL points that hold each segment's value and switch with the given edge."""
    points = [(0.0, value_of(segments[0]))]
    for before, segment in zip(segments, segments[1:]):
        points.append((segment.start, value_of(before)))
        points.append((segment.start + edge, value_of(segment)))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


MAX_STEP = {"a": 2e-6, "b": 1e-6}


def max_step(run):
    """The transient's largest step, unless the run sets one.

    Every edge is an event that the solver resolves on its own, so the maximum step only has to
    follow the triangle and the tone. Steps of a 250th of the period cost twice the timepoints.
    """
    return run.max_step or MAX_STEP[run.band]


def build(run):
    """Deck text for one whole-channel transient."""
    root = Path(run.root).resolve()
    range_level = 0.0 if run.band == "a" else run.vdd
    pins = []
    for name, bits, key in (("duty", 6, "duty_code"), ("delay", 5, "delay_code")):
        for bit in range(bits):
            level = lambda segment, bit=bit, key=key: run.vdd * ((getattr(segment, key) >> bit) & 1)
            pins.append(f"V{name.upper()}{bit} {name}{bit} 0 {pwl(stepped(run.segments, level, PIN_EDGE))}")
    duty_pins = " ".join(f"duty{bit}" for bit in range(6))
    delay_pins = " ".join(f"delay{bit}" for bit in range(5))
    level = pwl(stepped(run.segments, lambda segment: segment.level, LEVEL_EDGE))
    saves = " ".join(run.saved)
    supply = f"{run.vdd:.9g}" if run.supply_ramp == 0 else pwl([(0.0, 0.0), (run.supply_ramp, run.vdd)])
    if run.supply_ramp == 0:
        reference = "XREF vdd iref host_iref"
    else:
        reference = f".param tramp={run.supply_ramp:.9g}\nXREF vdd iref host_iref_ramp"
    return f"""huiband channel run, range {run.band.upper()}
.include {run.header}
.include {run.netlist}
.include {root}/circuit/rectifier.spice
{channel_text(root, run.offset)}
.include {root}/bench/host.spice

* supply, reference and range
VDD vdd 0 {supply}
{reference}
VRANGE range 0 {range_level:.9g}

* host trim pins
{chr(10).join(pins)}

* audio input through the host's 10 kOhm
VLEVEL level 0 {level}
BSIG sig 0 V = v(level) * sin(6.283185307179586 * {run.frequency:.9g} * time)
VCM cm 0 0.9
EINP inp_host cm sig 0 0.5
EINN inn_host cm sig 0 -0.5
RINP inp_host inp 10k
RINN inn_host inn 10k

* reset from the host
VRST rst_n 0 pwl(0 0 {run.release:.9g} 0 {run.release + 20e-9:.9g} {run.vdd:.9g})

* TRICLK as the logic made it in Icarus, with real edges
VTRICLK triclk 0 {pwl(run.triclk)}

* channel
XCH vdd 0 inp inn iref range rst_n triclk {duty_pins} {delay_pins} spike rect channel

* Gear integration keeps trapezoidal ringing off the comparator and spike edges.
.option method=gear reltol={run.reltol:.9g}

.control
set num_threads=1
save {saves}
tran {run.step:.9g} {run.stop:.9g} 0 {max_step(run):.9g}
rusage all
set wr_singlescale
set wr_vecnames
wrdata waves.txt {saves}
.endc
.end
"""
