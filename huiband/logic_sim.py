"""The channel logic in Icarus, around an analog run.

The logic has no input from the analog side but SPIKE, and SPIKE reaches only the counters, so
the same RTL runs twice: before ngspice it makes TRICLK and SQR, and after it the counters count
the SPIKE edges that ngspice wrote. ngspice's d_cosim cannot abandon a rejected timestep, and on
the whole channel it lost clock edges.
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/huiband_logic.sv", "rtl/huiband_clock.sv", "rtl/huiband_window.sv"]
CLOCK_NS = 15625.0
SPIKE_NS = 100.0


class LogicError(RuntimeError):
    """Icarus failed or printed nothing usable."""


BENCH = """`timescale 1ns / 1ps
module logic_run;
  logic clk = 1'b0;
  logic rst_n;
  logic range_b = 1'b{band};
  logic spike = 1'b0;
  logic triclk, sqr, valid;
  logic [12:0] count;
  integer file, status;
  real when;

  huiband_logic dut (.*);

  // host clock, first rising edge half a period in
  always #({clock} / 2) clk = ~clk;

  // reset held from power-up, then released
  initial begin
    #1 rst_n = 1'b0;
    #({release} - 1) rst_n = 1'b1;
  end

  // spikes read back from the analog run
  initial begin
    file = $fopen("{spikes}", "r");
    if (file == 0) begin
      $display("ERROR no spike file");
      $finish;
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%f\\n", when);
      if (status == 1) begin
        #(when - $realtime) spike = 1'b1;
        #({spike_ns}) spike = 1'b0;
      end
    end
  end

  always @(triclk) $display("triclk %.3f %b", $realtime, triclk);
  always @(sqr) $display("sqr %.3f %b", $realtime, sqr);
  always @(posedge clk) if (valid) $display("valid %.3f %0d", $realtime, count);
  initial #({stop}) begin
    $display("done");
    $finish;
  end
endmodule
"""


def run(folder, band, release, stop, spike_times=()):
    """Run the logic from reset release to stop (seconds) and return its printed events."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spikes = folder / "spikes.txt"
    spikes.write_text("".join(f"{1e9 * when:.3f}\n" for when in sorted(spike_times)))
    bench = folder / "logic_run.sv"
    bench.write_text(
        BENCH.replace("{band}", "1" if band == "b" else "0")
        .replace("{clock}", f"{CLOCK_NS:.3f}")
        .replace("{release}", f"{1e9 * release:.3f}")
        .replace("{stop}", f"{1e9 * stop:.3f}")
        .replace("{spikes}", spikes.name)
        .replace("{spike_ns}", f"{SPIKE_NS:.1f}")
    )
    image = folder / "logic_run.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(bench)] + [str(ROOT / name) for name in SOURCES],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "logic_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "done" not in result.stdout.split() or "ERROR" in result.stdout:
        raise LogicError(f"the logic run failed; see {folder / 'logic_run.log'}")
    return parse(result.stdout)


def parse(text):
    """Transitions of TRICLK and SQR, and window counts, each with its time in seconds."""
    events = {"triclk": [], "sqr": [], "valid": []}
    for line in text.splitlines():
        match = re.fullmatch(r"(triclk|sqr|valid) (\d+\.\d+) (\S+)", line.strip())
        if not match:
            continue
        name, when, value = match.groups()
        if name == "valid":
            events[name].append((1e-9 * float(when), int(value)))
        else:
            if value not in ("0", "1"):
                raise LogicError(f"{name} is {value} at {when} ns")
            events[name].append((1e-9 * float(when), int(value)))
    if not events["triclk"] or not events["sqr"]:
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


def windows_from_valid(events):
    """Window counts, each with the time its VALID pulse was seen at a clock edge."""
    return list(events["valid"])
