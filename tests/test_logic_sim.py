import pytest

from huiband import logic_sim

TEXT = """triclk 0.000 x
triclk 23437.500 1
sqr 0.000 0
triclk 85937.500 0
sqr 148437.500 1
valid 20023437.500 300
noise line
done
"""


def test_parse_reads_times_and_counts():
    events = logic_sim.parse(TEXT.replace("triclk 0.000 x\n", ""))
    assert events["triclk"] == [(pytest.approx(23.4375e-6), 1), (pytest.approx(85.9375e-6), 0)]
    assert events["valid"] == [(pytest.approx(20.0234375e-3), 300)]


def test_parse_refuses_an_unknown_level():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.parse(TEXT)


def test_parse_refuses_no_clock():
    with pytest.raises(logic_sim.LogicError):
        logic_sim.parse("valid 1.000 3\ndone\n")


def test_pwl_points_have_real_edges_in_order():
    points = logic_sim.pwl_points([(1e-9, 0), (10e-6, 1), (20e-6, 0)], 1.8)
    assert points == [(0.0, 0.0), (10e-6, 0.0), (10e-6 + 2e-9, 1.8), (20e-6, 1.8), (20e-6 + 2e-9, 0.0)]


def test_logic_counts_a_known_spike_train(tmp_path):
    spikes = [30e-6 + index * 66.7e-6 for index in range(600)]
    events = logic_sim.run(tmp_path, "a", 20e-6, 31e-3, spikes)
    counts = [count for _, count in events["valid"]]
    assert counts[0] == 300
    assert 298 <= counts[1] <= 300


def test_range_b_divides_by_four(tmp_path):
    events = logic_sim.run(tmp_path, "b", 20e-6, 1e-3)
    rises = [when for when, level in events["triclk"] if level == 1]
    assert rises[2] - rises[1] == pytest.approx(62.5e-6)
