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


def test_operating_point_from_gmin_stepping_passes():
    spice.check_operating_point("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    spice.check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    spice.check_operating_point("Initial Transient Solution\n")


def test_operating_point_from_a_fallback_fails():
    with pytest.raises(spice.SpiceError, match="Source stepping"):
        spice.check_operating_point("Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                                    "Note: Source stepping completed\n")
    with pytest.raises(spice.SpiceError, match="Transient op"):
        spice.check_operating_point("Warning: source stepping failed\nNote: Transient op started\n"
                                    "Note: Transient op finished successfully\n")
