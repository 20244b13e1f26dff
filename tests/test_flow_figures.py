import pytest

from huiband.flow import STA_FIGURES, parse_sta, route_violations

STA_TEXT = """setup_slack_slow_ns = 996.4363
hold_slack_slow_ns = 0.6269
setup_slack_fast_ns = 998.8850
hold_slack_fast_ns = -0.0123
logic a: internal 3e-07 W
logic_a_nw = 384.521
logic_b_nw = 418.248
"""


def test_parse_sta_keeps_sign_and_value():
    figures = parse_sta(STA_TEXT)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0123)
    assert figures["setup_slack_slow_ns"] == pytest.approx(996.4363)
    assert set(figures) == set(STA_FIGURES)


def test_parse_sta_refuses_a_missing_corner():
    with pytest.raises(ValueError):
        parse_sta(STA_TEXT.replace("hold_slack_fast_ns = -0.0123\n", ""))


def test_parse_sta_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        parse_sta(STA_TEXT.replace("996.4363", "INF?"))


def test_route_violations_counts_entries(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_violations(report) == 0
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert route_violations(report) == 2


def test_route_violations_need_the_report(tmp_path):
    with pytest.raises(ValueError):
        route_violations(tmp_path / "missing.rpt")
