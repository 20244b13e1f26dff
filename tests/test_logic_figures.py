import pytest

from huiband.logic import parse


def test_parse_reads_both_figures():
    text = "window 1: count 3\nfailures = 2\nreset_unknowns = 0\n"
    assert parse(text) == {"failures": 2, "reset_unknowns": 0}


def test_parse_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        parse("failures = 0\n")


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(ValueError):
        parse("failures = x\nreset_unknowns = 0\n")


def test_parse_refuses_a_repeated_figure():
    with pytest.raises(ValueError):
        parse("failures = 0\nfailures = 1\nreset_unknowns = 0\n")
