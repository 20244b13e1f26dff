"""The channel logic in Icarus, around an analog run.

The logic has no input from the analog side but SPIKE, and SPIKE reaches only the counters, so
the same RTL runs twice: before ngspice it makes TRICLK, and after it the counters count the
SPIKE edges that ngspice wrote. ngspice's d_cosim cannot abandon a rejected timestep, and on the
whole channel it lost clock edges.
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/huiband_logic.sv", "rtl/huiband_clock.sv", "rtl/huiband_window.sv"]
CLOCK_NS = 15625.0
SPIKE_NS = 100.0
HALF_WINDOW_CLOCKS = 640


class LogicError(RuntimeError):
    """Icarus failed, printed nothing usable, or disagrees with the analog run."""


BENCH = """`timescale 1ns / 1ps
module logic_run;
  logic clk = 1'b0;
  logic rst_n;
  logic range_b = 1'b{band};
  logic spike = 1'b0;
  logic triclk, valid;
  logic [12:0] count;
  integer file, status, pulses;
  real rise, fall;

  huiband_logic dut (.*);

  // host clock, first rising edge half a period in
  always #({clock} / 2) clk = ~clk;

  // reset held from power-up, then released
  initial begin
    #1 rst_n = 1'b0;
    #({release} - 1) rst_n = 1'b1;
  end

  // spikes read back from the analog run, each as its rising and falling time
  initial begin
    pulses = 0;
    file = $fopen("{spikes}", "r");
    if (file == 0) begin
      $display("ERROR no spike file");
      $finish;
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %f\\n", rise, fall);
      if (status == 2) begin
        if (rise < $realtime || fall <= rise) begin
          $display("ERROR spike %0d at %.3f ns is out of order", pulses, rise);
          $finish;
        end
        #(rise - $realtime) spike = 1'b1;
        #(fall - $realtime) spike = 1'b0;
        pulses = pulses + 1;
      end
    end
  end

  always @(triclk) $display("triclk %.3f %b", $realtime, triclk);
  always @(posedge clk) if (valid) $display("valid %.3f %0d", $realtime, count);
  initial #({stop}) begin
    $display("pulses %0d", pulses);
    $display("done");
    $finish;
  end
endmodule
"""


def pulse_times(spike_times, width=SPIKE_NS * 1e-9):
    """Rising and falling time of each read-back pulse, in seconds.

    A pulse is cut short halfway to the next spike, so two spikes closer than the pulse width stay
    two rising edges for the counters.
    """
    times = sorted(spike_times)
    pulses = []
    for index, rise in enumerate(times):
        fall = rise + width
        if index + 1 < len(times):
            fall = min(fall, 0.5 * (rise + times[index + 1]))
        if fall <= rise:
            raise LogicError(f"two spikes at the same time, {rise:.9g} s")
        pulses.append((rise, fall))
    return pulses


def run(folder, band, release, stop, spike_times=()):
    """Run the logic from reset release to stop (seconds) and return its printed events."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spikes = folder / "spikes.txt"
    spikes.write_text("".join(f"{1e9 * rise:.3f} {1e9 * fall:.3f}\n" for rise, fall in pulse_times(spike_times)))
    bench = folder / "logic_run.sv"
    bench.write_text(
        BENCH.replace("{band}", "1" if band == "b" else "0")
        .replace("{clock}", f"{CLOCK_NS:.3f}")
        .replace("{release}", f"{1e9 * release:.3f}")
        .replace("{stop}", f"{1e9 * stop:.3f}")
        .replace("{spikes}", spikes.name)
    )
    image = folder / "logic_run.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(bench)] + [str(ROOT / name) for name in SOURCES],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    (folder / "logic_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "done" not in result.stdout.split() or "ERROR" in result.stdout:
        raise LogicError(f"the logic run failed; see {folder / 'logic_run.log'}")
    events = parse(result.stdout)
    expected = sum(1 for when in spike_times if when + SPIKE_NS * 1e-9 < stop)
    if events["pulses"] < expected:
        raise LogicError(f"the logic read {events['pulses']} of the {expected} spikes before the run's end")
    return events


def parse(text):
    """Transitions of TRICLK and window counts, each with its time in seconds."""
    events = {"triclk": [], "valid": [], "pulses": 0}
    for line in text.splitlines():
        pulses = re.fullmatch(r"pulses (\d+)", line.strip())
        if pulses:
            events["pulses"] = int(pulses.group(1))
            continue
        match = re.fullmatch(r"(triclk|valid) (\d+\.\d+) (\S+)", line.strip())
        if not match:
            continue
        name, when, value = match.groups()
        if name == "triclk" and value not in ("0", "1"):
            raise LogicError(f"{name} is {value} at {when} ns")
        events[name].append((1e-9 * float(when), int(value)))
    if not events["triclk"]:
        raise LogicError("the logic printed no clock transitions")
    return events


def pwl_points(transitions, vdd, edge=2e-9):
    """PWL points of a logic signal with real edges, low before its first transition."""
    points = [(0.0, 0.0)]
    level = 0
    for when, value in transitions:
        if value == level:
            continue
        points.append((when, vdd * level))
        points.append((when + edge, vdd * value))
        level = value
    return points


def window_ends(release, stop):
    """Times at which the counters close a 20 ms window, every 640 clocks after the first."""
    half = HALF_WINDOW_CLOCKS * CLOCK_NS * 1e-9
    ends = []
    end = release + 2 * half
    while end <= stop:
        ends.append(end)
        end += half
    return ends


def check_counts(windows, spike_times, release, margin_clocks=3.5):
    """Compare each logic window count with the spikes the analog run produced in that window.

    A spike within a few clocks of a window edge may fall either side of it, because the Gray
    counter is synchronised by two flops, so such spikes widen the allowed band. Returns the
    largest difference found outside that band, which is zero when the two agree.
    """
    half = HALF_WINDOW_CLOCKS * CLOCK_NS * 1e-9
    margin = margin_clocks * CLOCK_NS * 1e-9
    times = sorted(spike_times)
    worst = 0
    for index, (when, count) in enumerate(windows):
        closing = release + (index + 2) * half
        if abs(when - closing) > 4 * CLOCK_NS * 1e-9:
            raise LogicError(f"window {index} closed at {when:.6g} s, expected near {closing:.6g} s")
        opening = closing - 2 * half
        counted = sum(1 for spike in times if opening <= spike < closing)
        close = sum(1 for spike in times if abs(spike - opening) < margin or abs(spike - closing) < margin)
        expected = min(counted, 8191)
        miss = max(0, abs(count - expected) - close)
        worst = max(worst, miss)
    return worst
