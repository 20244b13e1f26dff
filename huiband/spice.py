"""Running ngspice for the command benches."""

import re
import subprocess
from pathlib import Path

FAILURE = re.compile(
    r"(^error|\berror:|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|"
    r"could not find|unknown subckt|fatal)",
    re.IGNORECASE | re.MULTILINE,
)

# Source stepping and the transient operating point leave slow nodes (TRIREF, the biquad's
# pseudo-resistor chains) off their equilibrium, and they drift by millivolts through the run.
OPERATING_POINT_FALLBACK = re.compile(r"^Note: (Source stepping completed|Transient op started)", re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run failed or left no result."""


def typical_header(header_text, vdd=1.8, temp=27, iref=5.0e-9):
    """The typical-corner header of the same mismatch sample.

    The kit's sections differ only in the parameter, corner and rescap files, so swapping those
    names keeps the seed and the mismatch switch, and with them the sample's draw.
    """
    text = header_text
    replacements = [
        (r"parameters_fet_(tt|ss|ff|sf|fs)\.spice", "parameters_fet_tt.spice"),
        (r"parameters_res_(nom|high|low)\.spice", "parameters_res_nom.spice"),
        (r"parameters_cap_(nom|high|low)\.spice", "parameters_cap_nom.spice"),
        (r"corners/(tt|ss|ff|sf|fs)\.spice", "corners/tt.spice"),
        (r"corners/(tt|ss|ff|sf|fs)/", "corners/tt/"),
        (r"rescap/res_[a-z]+__cap_[a-z]+(__lin)?\.spice", None),
        (r"^\.temp .*$", f".temp {temp}"),
        (r"^\.param vdd=.*$", f".param vdd={vdd}"),
        (r"^\.param iref=.*$", f".param iref={iref:.4g}"),
    ]
    for pattern, replacement in replacements:
        if not re.search(pattern, text, re.MULTILINE):
            raise SpiceError(f"corner header has no line matching {pattern}")
        if replacement is None:
            text = re.sub(
                pattern,
                lambda match: "rescap/res_typical__cap_typical" + (match.group(1) or "") + ".spice",
                text,
                flags=re.MULTILINE,
            )
        else:
            text = re.sub(pattern, replacement, text, flags=re.MULTILINE)
    return text


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""


def transient_seconds(log_text):
    """CPU seconds of the transient analysis, read from ngspice's rusage report."""
    matches = re.findall(r"^Transient analysis time\s*=\s*(\S+)", log_text, re.MULTILINE)
    if len(matches) != 1:
        raise SpiceError(f"the log holds {len(matches)} transient analysis times, not one")
    try:
        seconds = float(matches[0])
    except ValueError as error:
        raise SpiceError(f"unreadable transient analysis time {matches[0]!r}") from error
    if seconds < 0:
        raise SpiceError(f"negative transient analysis time {seconds}")
    return seconds


def check_operating_point(log_text):
    """Refuse a run whose operating point did not come from gmin stepping or a direct solve."""
    found = OPERATING_POINT_FALLBACK.search(log_text)
    if found:
        raise SpiceError(f"the operating point came from a fallback ('{found.group(1)}'), so the run starts off equilibrium")


def run(deck_text, folder, name):
    """Run one deck in batch mode in its own folder and return the folder.

    The kit's models need ngspice's HSPICE compatibility mode, which only a start-up file can set.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"running {deck}", flush=True)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    found = FAILURE.search(log.read_text())
    if found:
        raise SpiceError(f"ngspice reported '{found.group(0)}' on {deck}; see {log}")
    try:
        check_operating_point(log.read_text())
    except SpiceError as error:
        raise SpiceError(f"{error} on {deck}; see {log}") from error
    return folder
