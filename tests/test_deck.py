import pytest

from huiband import deck


def test_stepped_holds_then_switches():
    segments = [deck.Segment(0.0, 32, 16, 0.1), deck.Segment(1e-3, 40, 16, 0.01)]
    points = deck.stepped(segments, lambda segment: segment.level, 20e-6)
    assert points == [(0.0, 0.1), (1e-3, 0.1), (1e-3 + 20e-6, 0.01)]


def test_code_pins_carry_each_bit():
    segments = [deck.Segment(0.0, 32, 16), deck.Segment(1e-3, 41, 3)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 2e-3)
    text = deck.build(run)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith(("VDUTY", "VDELAY"))}
    # 32 then 41 (101001): bit 0 and bit 3 rise, bit 5 stays high
    assert lines["VDUTY0"].endswith("pwl(0 0 0.001 0 0.00100001 1.8)")
    assert lines["VDUTY3"].endswith("pwl(0 0 0.001 0 0.00100001 1.8)")
    assert lines["VDUTY5"].endswith("pwl(0 1.8 0.001 1.8 0.00100001 1.8)")
    assert lines["VDUTY1"].endswith("pwl(0 0 0.001 0 0.00100001 0)")
    # 16 then 3 (00011): bit 4 falls, bits 0 and 1 rise
    assert lines["VDELAY4"].endswith("pwl(0 1.8 0.001 1.8 0.00100001 0)")
    assert lines["VDELAY0"].endswith("pwl(0 0 0.001 0 0.00100001 1.8)")
    assert "VRANGE range 0 0" in text


def test_range_b_and_test_offset():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "b", 1.62, segments, 1e-3,
                          offset=-0.04)
    text = deck.build(run)
    assert "VRANGE range 0 1.62" in text
    assert "XCMP VDD VSS OUTP_TEST OUTN " in text
    assert "VTESTOFFSET OUTP_TEST OUTP -0.04" in text


def test_clock_sources_follow_the_logic():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 1e-3,
                          triclk=[(0.0, 0.0), (2.34e-5, 0.0), (2.34e-5 + 2e-9, 1.8)])
    text = deck.build(run)
    assert "VTRICLK triclk 0 pwl(0 0 2.34e-05 0 2.3402e-05 1.8)" in text
    assert "d_cosim" not in text


def test_no_offset_leaves_the_channel_alone():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 1e-3)
    assert "VTESTOFFSET" not in deck.build(run)


def test_solver_settings_reach_the_deck():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 1e-3)
    text = deck.build(run)
    assert ".option method=gear reltol=0.001" in text
    assert "tran 5e-07 0.001 0 1e-06" in text
    assert "rusage all" in text
    fine = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "b", 1.8, segments, 1e-3,
                           reltol=1e-4, max_step=0.125e-6)
    text = deck.build(fine)
    assert ".option method=gear reltol=0.0001" in text
    assert "tran 5e-07 0.001 0 1.25e-07" in text


def test_supply_ramp_ramps_the_host_reference_too():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 1e-3,
                          supply_ramp=100e-6)
    text = deck.build(run)
    assert "VDD vdd 0 pwl(0 0 0.0001 1.8)" in text
    assert ".param tramp=0.0001" in text
    assert "XREF vdd iref host_iref_ramp" in text


def test_reset_lift_drives_both_comparators_and_ends_after_release():
    text = deck.channel_text(deck.Path(__file__).parent.parent, 0.0, 20e-6)
    assert "XCMP VDD VSS OUTP OUTN TRI_BENCH TRIREF " in text
    assert "XRECT VDD VSS OUTCM TRI_BENCH TRIREF " in text
    assert "VRESETLIFT TRI_BENCH TRI pwl(0 0.1 2e-05 0.1 3e-05 0)" in text
    assert text.index("VRESETLIFT") < text.index(".ends channel")


def test_test_offset_and_reset_lift_together():
    text = deck.channel_text(deck.Path(__file__).parent.parent, 2e-3, 1e-3)
    assert "XCMP VDD VSS OUTP_TEST OUTN TRI_BENCH TRIREF " in text
    assert "VTESTOFFSET OUTP_TEST OUTP 0.002" in text
    assert "VRESETLIFT TRI_BENCH TRI pwl(0 0.1 0.001 0.1 0.00101 0)" in text


def test_spike_load_runs_from_its_own_supply():
    segments = [deck.Segment(0.0, 32, 16, 0.05)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 1e-3)
    text = deck.build(run)
    flops = [line for line in text.splitlines() if line.startswith("XGRAY")]
    assert len(flops) == 3
    assert all(line.split()[1] == "spike" and line.split()[3] == "rst_n" for line in flops)
    assert all(line.split()[6:8] == ["vlogic", "vlogic"] for line in flops)
    assert "VLOGIC vlogic 0 1.8" in text


def test_spike_load_left_out_when_asked():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.8, segments, 1e-3,
                          spike_load=False)
    text = deck.build(run)
    assert "XGRAY" not in text
    assert "VLOGIC" not in text


def test_operating_point_starts_with_the_spike_converter_idle():
    segments = [deck.Segment(0.0, 32, 16)]
    run = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.62, segments, 1e-3)
    assert ".ic v(xch.xiaf.k)=1.62 v(xch.xiaf.kb)=0 v(xch.xiaf.sb)=1.62 v(spike)=0" in deck.build(run)
    ramped = deck.ChannelRun("h.spice", "c.spice", deck.Path(__file__).parent.parent, "a", 1.62, segments, 1e-3,
                             supply_ramp=100e-6)
    assert ".ic " not in deck.build(ramped)
