"""Logic testbench in Icarus, reported as figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/huiband_logic.sv", "rtl/huiband_clock.sv", "rtl/huiband_window.sv"]
BENCH = "tests/logic/huiband_logic_tb.sv"
FIGURES = ("failures", "reset_unknowns")


def parse(text):
    """The bench's closing figures; a missing or garbled one is an error."""
    found = {}
    for name in FIGURES:
        matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise ValueError(f"logic bench printed {len(matches)} lines for {name}")
        if not matches[0].isdigit():
            raise ValueError(f"logic bench printed {name} = {matches[0]}")
        found[name] = int(matches[0])
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "huiband_logic_tb.vvp"
    print("compiling the logic bench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / BENCH)] + [str(ROOT / name) for name in SOURCES],
                   check=True)
    print("running the logic bench", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "logic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"vvp exited {result.returncode}", file=sys.stderr)
        return 1
    try:
        figures = parse(result.stdout)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
