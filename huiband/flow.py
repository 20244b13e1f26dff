"""The logic through the kit's stock OpenROAD flow, reported as figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STA_FIGURES = [
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "logic_a_nw",
    "logic_b_nw",
]


def route_violations(report):
    """Violations that the detailed router left, from its DRC report (empty when clean)."""
    report = Path(report)
    if not report.is_file():
        raise ValueError(f"{report}: no detailed-route DRC report")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def parse_sta(text):
    """The timing and power figures that flow/sta.tcl prints; each must appear exactly once."""
    figures = {}
    for name in STA_FIGURES:
        matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise ValueError(f"STA printed {len(matches)} lines for {name}")
        try:
            figures[name] = float(matches[0])
        except ValueError as error:
            raise ValueError(f"STA printed {name} = {matches[0]}") from error
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HUIBAND_ROOT=str(ROOT), TMPDIR="/tmp")
    flow_home = environment.get("FLOW_HOME")
    if not flow_home:
        print("FLOW_HOME is not set: it names the OpenROAD-flow-scripts flow folder", file=sys.stderr)
        return 1
    cores = str(min(4, os.cpu_count() or 2))
    print(f"running the stock flow in {work}", flush=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(
            ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
             f"WORK_HOME={work}", f"NUM_CORES={cores}"],
            cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        print(f"the flow exited {result.returncode}; see {work / 'flow.log'}", file=sys.stderr)
        return 1
    results = work / "results" / "sky130hd" / "huiband_logic" / "base"
    print("timing the routed netlist at the slow and fast corners", flush=True)
    sta = subprocess.run(
        ["sta", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
        cwd=work, env=dict(environment, FLOW_RESULTS=str(results)), capture_output=True, text=True,
    )
    (work / "sta.log").write_text(sta.stdout + sta.stderr)
    try:
        if sta.returncode != 0:
            raise ValueError(f"sta exited {sta.returncode}")
        figures = {"route_violations": route_violations(work / "reports" / "sky130hd" / "huiband_logic" / "base" / "5_route_drc.rpt")}
        figures.update(parse_sta(sta.stdout))
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
