import pytest

from huiband import logic_sim

CLOCK = logic_sim.CLOCK_NS * 1e-9
HALF = logic_sim.HALF_WINDOW_CLOCKS * CLOCK
RELEASE = 20e-6

TEXT = """triclk 0.000 x
triclk 23437.500 1
triclk 85937.500 0
valid 20023437.500 300
pulses 600
noise line
done
"""


def test_parse_reads_times_counts_and_pulses():
    events = logic_sim.parse(TEXT.replace("triclk 0.000 x\n", ""))
    assert events["triclk"] == [(pytest.approx(23.4375e-6), 1), (pytest.approx(85.9375e-6), 0)]
    assert events["valid"] == [(pytest.approx(20.0234375e-3), 300)]
    assert events["pulses"] == 600


def test_parse_refuses_an_unknown_level():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.parse(TEXT)


def test_parse_refuses_no_clock():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.parse("valid 1.000 3\ndone\n")


def test_pwl_points_have_real_edges_in_order():
    points = logic_sim.pwl_points([(1e-9, 0), (10e-6, 1), (20e-6, 0)], 1.8)
    assert points == [(0.0, 0.0), (10e-6, 0.0), (10e-6 + 2e-9, 1.8), (20e-6, 1.8), (20e-6 + 2e-9, 0.0)]


def test_pulses_close_together_stay_two_pulses():
    pulses = logic_sim.pulse_times([1e-6, 1.02e-6, 5e-6])
    assert pulses[0] == pytest.approx((1e-6, 1.01e-6))
    assert pulses[1] == pytest.approx((1.02e-6, 1.12e-6))
    assert pulses[2] == pytest.approx((5e-6, 5.1e-6))


def test_pulses_refuse_two_spikes_at_one_time():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.pulse_times([1e-6, 1e-6])


def test_logic_counts_a_known_spike_train(tmp_path):
    spikes = [30e-6 + index * 66.7e-6 for index in range(600)]
    events = logic_sim.run(tmp_path, "a", RELEASE, 31e-3, spikes)
    counts = [count for _, count in events["valid"]]
    assert counts[0] == 300
    assert 298 <= counts[1] <= 300
    assert logic_sim.check_counts(events["valid"], spikes, RELEASE) == 0


def test_logic_counts_a_double_edge_twice(tmp_path):
    spikes = [30e-6 + index * 66.7e-6 for index in range(300)]
    spikes.append(spikes[100] + 20e-9)
    events = logic_sim.run(tmp_path, "a", RELEASE, 21e-3, spikes)
    assert events["valid"][0][1] == 301
    assert logic_sim.check_counts(events["valid"], spikes, RELEASE) == 0


def test_check_counts_catches_a_lost_spike(tmp_path):
    spikes = [100e-6 + index * 66.7e-6 for index in range(280)]
    lost = spikes[:150] + spikes[151:]
    events = logic_sim.run(tmp_path, "a", RELEASE, 21e-3, lost)
    assert logic_sim.check_counts(events["valid"], spikes, RELEASE) == 1
    assert logic_sim.check_counts(events["valid"], lost, RELEASE) == 0


def test_check_counts_allows_spikes_at_a_window_edge():
    closing = RELEASE + 2 * HALF
    spikes = [closing - 0.5 * CLOCK, closing - 100 * CLOCK]
    # the first spike may land either side of the window's end
    assert logic_sim.check_counts([(closing + CLOCK, 1)], spikes, RELEASE) == 0
    assert logic_sim.check_counts([(closing + CLOCK, 2)], spikes, RELEASE) == 0
    assert logic_sim.check_counts([(closing + CLOCK, 4)], spikes, RELEASE) == 1


def test_check_counts_refuses_a_window_off_the_grid():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.check_counts([(RELEASE + 2 * HALF + 20 * CLOCK, 0)], [], RELEASE)


def test_range_b_divides_by_four(tmp_path):
    events = logic_sim.run(tmp_path, "b", RELEASE, 1e-3)
    rises = [when for when, level in events["triclk"] if level == 1]
    assert rises[2] - rises[1] == pytest.approx(62.5e-6)
