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
    spike_load: bool = True
    triclk: list = field(default_factory=lambda: [(0.0, 0.0)])


RESET_LIFT = 0.1
RESET_LIFT_FALL = 10e-6


def channel_text(root, offset, release):
    """The channel netlist, with the bench's two stand-ins.

    While RST_N is low, TRI and TRIREF are both precharged to MID, so both comparators sit exactly
    balanced, ngspice's gmin and source stepping fail on them, and its short transient operating
    point leaves slow nodes wherever it stops. A source lifts the comparators' TRI inputs by
    RESET_LIFT until release and falls to zero over RESET_LIFT_FALL, well before the first crossing,
    so both rest decided and the operating point converges. After that it is a short.

    A test offset goes in series with the signal comparator's INP if asked; it stands for the
    comparator's own input offset in the held-code runs. Neither is part of the product.
    """
    text = (Path(root) / "circuit" / "channel.spice").read_text()
    replacements = [
        ("XCMP VDD VSS OUTP OUTN TRI TRIREF ", "XCMP VDD VSS OUTP OUTN TRI_BENCH TRIREF "),
        ("XRECT VDD VSS OUTCM TRI TRIREF ", "XRECT VDD VSS OUTCM TRI_BENCH TRIREF "),
    ]
    if offset != 0.0:
        replacements.append(("XCMP VDD VSS OUTP OUTN ", "XCMP VDD VSS OUTP_TEST OUTN "))
    for old, new in replacements:
        if text.count(old) != 1:
            raise ValueError(f"channel netlist has no single instance line starting '{old.strip()}'")
        text = text.replace(old, new)
    lift = (f"VRESETLIFT TRI_BENCH TRI pwl(0 {RESET_LIFT:.9g} {release:.9g} {RESET_LIFT:.9g} "
            f"{release + RESET_LIFT_FALL:.9g} 0)")
    extra = [lift]
    if offset != 0.0:
        extra.append(f"VTESTOFFSET OUTP_TEST OUTP {offset:.9g}")
    return text.replace(".ends channel", "\n".join(extra) + "\n.ends channel")


def stepped(segments, value_of, edge):
    """PWL points that hold each segment's value and switch with the given edge."""
    points = [(0.0, value_of(segments[0]))]
    for before, segment in zip(segments, segments[1:]):
        points.append((segment.start, value_of(before)))
        points.append((segment.start + edge, value_of(segment)))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


MAX_STEP = {"a": 1e-6, "b": 0.5e-6}


def max_step(run):
    """The transient's largest step, unless the run sets one.

    The step is a 250th of the triangle period in range A and a 125th in range B. A longer step
    costs more, not less: a step that lands across a comparator or spike edge fails to converge,
    and each failure costs 100 Newton iterations before the step is cut. In runs of 2026-12-21 at
    tt, range A at zero input took 14752 iterations at 1 us against 15989 at 2 us and 16756 at
    0.5 us, and at 1 us its duty was 0.15 % of T closer to a run at reltol 1e-5; range B at full
    scale took 133463 at 0.5 us against 157594 at 1 us and 129722 at 0.25 us, the last with 30 %
    more timepoints.
    """
    return run.max_step or MAX_STEP[run.band]


def spike_load(run, supply):
    """The clock pins of the window logic's Gray counter on SPIKE, cleared by the host's reset.

    The flops run from a supply of their own, so the channel's supply current leaves out the
    logic, which is reported apart. A run that never fires leaves them out to save their cost.
    """
    if not run.spike_load:
        return ""
    flops = "\n".join(f"XGRAY{bit} spike 0 rst_n 0 0 vlogic vlogic gray{bit} sky130_fd_sc_hd__dfrtp_1"
                      for bit in range(3))
    return f"* SPIKE load\nVLOGIC vlogic 0 {supply}\n{flops}\n"


def idle_start(run):
    """Hold the spike converter's logic nodes at their idle levels for the operating point.

    Left free, the search for the operating point failed its gmin stepping, and the source
    stepping that took over returned a point from which TRIREF and the biquad's pseudo-resistor
    chains drifted by millivolts. These nodes sit at their rails at idle, so holding them there
    changes no other node. A run that ramps the supply starts from zero and needs none.
    """
    if run.supply_ramp != 0:
        return ""
    return (f"* spike converter idle for the operating point\n"
            f".ic v(xch.xiaf.k)={run.vdd:.9g} v(xch.xiaf.kb)=0 v(xch.xiaf.sb)={run.vdd:.9g} v(spike)=0\n")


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
{channel_text(root, run.offset, run.release)}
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

{spike_load(run, supply)}
{idle_start(run)}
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
