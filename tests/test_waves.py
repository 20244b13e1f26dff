import numpy as np
import pytest

from huiband import waves
from huiband.spice import SpiceError, typical_header


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_vectors(tmp_path):
    path = write(tmp_path / "w.txt", " time v(rect) v(xch.tri)\n 0 0 0.8\n 1e-6 1.8 0.81\n 2e-6 0 0.82\n")
    data = waves.read_wrdata(path, ["v(rect)", "v(xch.tri)"])
    assert list(data["v(rect)"]) == [0, 1.8, 0]
    assert data["time"][-1] == pytest.approx(2e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.txt", ["v(rect)"])


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "w.txt", " time v(rect)\n 0 0\n 1e-6 1.8\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(valid)"])


def test_garbled_data_fails(tmp_path):
    path = write(tmp_path / "w.txt", " time v(rect)\n 0 0\n 1e-6 abc\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(rect)"])


def test_headerless_file_fails(tmp_path):
    path = write(tmp_path / "w.txt", " 0 0\n 1e-6 1.8\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(rect)"])


HEADER = """* ss_cold sample 3
.param MC_MM_SWITCH=1
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/continuous/models_fet.spice
.include /kit/corners/ss.spice
.include /kit/corners/ss/specialized_cells.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.option seed=3
.temp 0
.param vdd=1.62
.param iref=4.55e-09
"""


def test_typical_header_keeps_the_sample():
    text = typical_header(HEADER)
    assert "parameters_fet_tt.spice" in text and "_ss" not in text
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "corners/tt.spice" in text and "corners/tt/specialized_cells.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert "rescap/res_typical__cap_typical__lin.spice" in text
    assert ".option seed=3" in text and ".param MC_MM_SWITCH=1" in text
    assert ".temp 27" in text and ".param vdd=1.8" in text and ".param iref=5e-09" in text


def test_typical_header_refuses_an_unknown_layout():
    with pytest.raises(SpiceError):
        typical_header("* nokit header\n.include /nokit/models.spice\n")
