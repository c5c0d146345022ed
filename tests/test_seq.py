"""Sequencer bench log tests"""

import pathlib

import pytest

from hmix import seq

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "seq"


def log(name):
    return (CASES / name).read_text()


# Known answers

def test_passing_log():
    assert seq.summary(log("pass.txt")) == {"failures": 0, "unknown_outputs": 0}
    assert seq.checks(log("pass.txt")) == 4049


def test_failing_log_counts_both_figures():
    assert seq.summary(log("fail.txt")) == {"failures": 2, "unknown_outputs": 1}


def test_time_out_is_a_failure_without_a_check_count():
    assert seq.summary(log("timeout.txt")) == {"failures": 1, "unknown_outputs": 0}
    assert seq.checks(log("timeout.txt")) is None


# Logs that must be refused

@pytest.mark.parametrize("name, message", [
    ("missing_unknown.txt", "no unknown_outputs line"),
    ("garbled.txt", "is not 'unknown_outputs = N'"),
    ("fail_counted_zero.txt", "1 FAIL lines"),
])
def test_bad_log_raises(name, message):
    with pytest.raises(ValueError, match=message):
        seq.summary(log(name))


def test_empty_log_raises():
    with pytest.raises(ValueError, match="no failures or unknown_outputs line"):
        seq.summary("")


def test_summary_twice_raises():
    with pytest.raises(ValueError, match="second time"):
        seq.summary("failures = 0\nunknown_outputs = 0\nfailures = 0\n")


def test_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(seq.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(RuntimeError, match="vvp not found"):
        seq.bench(tmp_path)
