"""Known-answer tests of the figures that the block benches compute in ngspice.

Each test takes a bench's control section unchanged from bench/, puts it behind a netlist of
ideal stand-ins from tests/cases/ whose figures are known in closed form, runs ngspice, and
compares what the bench prints. A stand-in with a missing edge must make the bench print an
error and an impossible value.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

def control_section(bench):
    text = (ROOT / "bench" / bench).read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc") + 1]


def run_case(tmp_path, case, bench, replace=None):
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not on the path, so the bench figures cannot be tested")
    netlist = (CASES / case).read_text()
    for old, new in (replace or {}).items():
        assert old in netlist
        netlist = netlist.replace(old, new)
    lines = [netlist, control_section(bench)]
    lines.append(".end\n")
    deck = tmp_path / "case.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


DELAY_PARAMS = ".param dr=0.012 df=0.018 sr=0.052 sf=0.060 ks=0.5m kc=0.2m"


def delay_case(tmp_path, dr, df, sr, sf, ks, kc, replace=None):
    line = f".param dr={dr} df={df} sr={sr} sf={sf} ks={ks} kc={kc}"
    return run_case(tmp_path, "delay_known.sp", "delay.sp", {DELAY_PARAMS: line, **(replace or {})})


def falling_shift(ks, kc):
    """Both outputs are low at the falling crossing, so TRI sits ks + kc low and crosses early.

    The triangle falls 0.2 V in half a period, 0.4 V a period.
    """
    return (ks + kc) / 0.4


@pytest.mark.parametrize("ks, kc", [(0.5e-3, 0.2e-3), (0.2e-3, 0.5e-3)])
def test_delay_bench_kick_is_the_larger_step_in_either_order(tmp_path, ks, kc):
    figures, output = delay_case(tmp_path, 0.012, 0.018, 0.052, 0.060, ks, kc)
    for band in ("a", "b"):
        assert figures[f"kick_{band}_mv"] == pytest.approx(0.5, abs=0.02), output


def test_delay_bench_delays_edges_and_currents(tmp_path):
    ks, kc = 0.5e-3, 0.2e-3
    figures, output = delay_case(tmp_path, 0.012, 0.018, 0.052, 0.060, ks, kc)
    shift = 100 * falling_shift(ks, kc)
    for band in ("a", "b"):
        assert figures[f"{band}_tri_rise_pct"] == pytest.approx(1.2, abs=0.01), output
        assert figures[f"{band}_tri_fall_pct"] == pytest.approx(1.8 + shift, abs=0.01)
        assert figures[f"{band}_square_rise_pct"] == pytest.approx(5.2, abs=0.01)
        assert figures[f"{band}_square_fall_pct"] == pytest.approx(6.0 + shift, abs=0.01)
        assert figures[f"{band}_pct"] == pytest.approx(1.8 + shift, abs=0.01)
        assert figures[f"{band}_square_minus_signal_pct"] == pytest.approx(5.6 - 1.5, abs=0.01)
        assert figures[f"i_cmp_{band}_na"] == pytest.approx(1800, rel=1e-3)
        assert figures[f"i_square_{band}_na"] == pytest.approx(900, rel=1e-3)


def test_delay_bench_worst_edge_in_the_other_order(tmp_path):
    figures, output = delay_case(tmp_path, 0.025, 0.010, 0.065, 0.060, 0.0, 0.0)
    for band in ("a", "b"):
        assert figures[f"{band}_pct"] == pytest.approx(2.5, abs=0.01), output
        assert figures[f"{band}_tri_fall_pct"] == pytest.approx(1.0, abs=0.01)


def test_delay_bench_fails_without_square_edges(tmp_path):
    stuck = "VSQT sqtin 0 {vdd}"
    edges = "VSQT sqtin 0 pulse({vdd} 0 {(0.25+sr)*period} 2n 2n {(0.5+sf-sr)*period} {period})"
    figures, output = delay_case(tmp_path, 0.012, 0.018, 0.052, 0.060, 0.5e-3, 0.2e-3, {edges: stuck})
    assert "error: a crossing or an output edge is missing" in output
    assert figures["a_pct"] == 1000
    assert figures["b_pct"] == 1000


def common_mode_answer(gain):
    """Closed-form figures of the stand-in's common-mode return to a 100 mV input step.

    The return is a band-pass of 150 Hz with damping 0.5, so the step response is
    y(t) = 0.1 gain (2 zeta wn / wd) exp(-zeta wn t) sin(wd t).
    """
    zeta, wn = 0.5, 2 * np.pi * 150.0
    wd = wn * np.sqrt(1 - zeta**2)

    def response(t):
        return 0.1 * gain * (2 * zeta * wn / wd) * np.exp(-zeta * wn * t) * np.sin(wd * t)

    t = np.linspace(0.0, 10e-3, 200001)
    y = response(t)
    peak = y[np.argmax(np.abs(y[t <= 5e-3]))]
    after = t >= t[np.argmax(np.abs(y[t <= 5e-3]))]
    back = -np.min(y[after] * np.sign(peak))
    ring = y[t >= 9e-3]
    ring_db = 20 * np.log10(((ring.max() - ring.min()) / 2 + 1e-9) / abs(peak))
    return 1e3 * peak, 100 * max(back, 0.0) / abs(peak), ring_db


def test_common_mode_answer_is_the_damped_ratio():
    peak_mv, overshoot, _ = common_mode_answer(1.0)
    assert peak_mv == pytest.approx(54.63, abs=0.05)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), abs=0.05)


@pytest.mark.parametrize("bench", ["filter_a.sp", "filter_b.sp"])
@pytest.mark.parametrize("gain", [1.0, -1.0])
def test_filter_bench_common_mode_figures_in_both_directions(tmp_path, bench, gain):
    period = {"filter_a.sp": "250u", "filter_b.sp": "62.5u"}[bench]
    figures, output = run_case(tmp_path, "filter_known.sp", bench, {
        ".param gcm=1": f".param gcm={gain}",
        ".param period=250u release=250u": f".param period={period} release={period}",
    })
    peak_mv, overshoot, ring_db = common_mode_answer(gain)
    assert figures["cm_step_mv"] == pytest.approx(peak_mv, abs=0.3), output
    assert figures["cm_overshoot_pct"] == pytest.approx(overshoot, abs=0.3)
    assert figures["cm_ring_db"] == pytest.approx(ring_db, abs=0.5)
    assert figures["outcm_err_mv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["outcm_ripple_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["outcm_fc_mv"] == pytest.approx(0.0, abs=0.02)
    assert figures["out_cm_v"] == pytest.approx(0.905, abs=1e-4)
    assert figures["idd_na"] == pytest.approx(100.0, rel=1e-3)
    assert figures["tri_pp_mv"] == pytest.approx(200.0, abs=0.5)


def test_filter_bench_band_figures(tmp_path):
    figures, output = run_case(tmp_path, "filter_known.sp", "filter_a.sp")
    assert figures["fc_hz"] == pytest.approx(500.0, rel=2e-3), output
    assert figures["q"] == pytest.approx(3.0, rel=0.01)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(20), abs=0.02)
    assert figures["compression_db"] == pytest.approx(0.0, abs=0.05)


def test_filter_bench_fails_without_a_common_mode_step(tmp_path):
    figures, output = run_case(tmp_path, "filter_known.sp", "filter_a.sp", {".param gcm=1": ".param gcm=0"})
    assert "error: the common-mode step" in output
    assert figures["cm_overshoot_pct"] == 1000
    assert figures["cm_ring_db"] == 1000


EDGE_PARAMS = ".param wmain=150n glitch=0 stuck=0"
EDGE_FIRINGS = {1: 30, 2: 100, 3: 10, 4: 30, 5: 10}


def edges_case(tmp_path, wmain="150n", glitch=0, stuck=0):
    line = f".param wmain={wmain} glitch={glitch} stuck={stuck}"
    return run_case(tmp_path, "edges_known.sp", "edges.sp", {EDGE_PARAMS: line})


def test_edges_bench_counts_one_edge_a_firing(tmp_path):
    figures, output = edges_case(tmp_path)
    for run, firings in EDGE_FIRINGS.items():
        assert figures[f"firings_{run}"] == firings, output
        assert figures[f"edges_{run}"] == firings
        assert figures[f"extra_edges_{run}"] == 0
    assert figures["extra_edges"] == 0
    assert figures["short_pulses"] == 0


def test_edges_bench_counts_a_glitch_before_each_firing(tmp_path):
    """The firings are only 25 ns wide here, just over the bench's 20 ns."""
    figures, output = edges_case(tmp_path, wmain="25n", glitch=1)
    assert figures["firings_2"] == 100, output
    assert figures["edges_2"] == 200
    assert figures["short_pulses_2"] == 100
    assert figures["extra_edges_1"] == 0
    assert figures["extra_edges"] == 100
    assert figures["short_pulses"] == 100


def test_edges_bench_fails_when_pulses_are_all_short(tmp_path):
    figures, output = edges_case(tmp_path, wmain="15n")
    assert "error: only 0 firings in run 1" in output
    assert figures["extra_edges"] == 1000


def test_edges_bench_fails_when_spike_sticks_high(tmp_path):
    figures, output = edges_case(tmp_path, stuck=1)
    assert "error: SPIKE still high at the end of run 1" in output
    assert figures["extra_edges"] == 1000
