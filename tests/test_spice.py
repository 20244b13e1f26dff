import pytest

from huiband import spice

LOG = """Total analysis time (seconds) = 6.57793
Transient analysis time = 6.34777
Transient load time = 4.59793
"""


def test_transient_seconds_reads_the_rusage_line():
    assert spice.transient_seconds(LOG) == pytest.approx(6.34777)


def test_transient_seconds_refuses_a_missing_line():
    with pytest.raises(spice.SpiceError):
        spice.transient_seconds("Total analysis time (seconds) = 6.5\n")


def test_transient_seconds_refuses_two_runs_or_garbage():
    with pytest.raises(spice.SpiceError):
        spice.transient_seconds(LOG + LOG)
    with pytest.raises(spice.SpiceError):
        spice.transient_seconds("Transient analysis time = six\n")
