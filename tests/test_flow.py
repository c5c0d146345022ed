"""Report parsing of the flow bench"""

import pathlib

import pytest

from hmix import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def sta(name):
    return flow.parse_sta((CASES / name).read_text())


def test_known_answer():
    print("flow: slow corner log read as setup 10.2874 ns, hold 0.2993 ns, no antenna violation")
    assert sta("sta_slow.log") == {"corner": "slow", "setup": 10.2874, "hold": 0.2993, "antenna": 0}


@pytest.mark.parametrize("names, expected", [
    (("sta_slow.log", "sta_fast.log"), (10.2874, 0.0970, 0)),
    (("sta_fast.log", "sta_slow.log"), (10.2874, 0.0970, 0)),
    (("sta_slow_hold_worse.log", "sta_fast_setup_violated.log"), (-0.0150, 0.0412, 2)),
    (("sta_fast_setup_violated.log", "sta_slow_hold_worse.log"), (-0.0150, 0.0412, 2)),
])
def test_worst_over_corners(names, expected):
    print(f"flow: worst of {' and '.join(names)}")
    assert flow.worst([sta(name) for name in names]) == expected


@pytest.mark.parametrize("names", [("sta_slow.log",), ("sta_slow.log", "sta_slow_hold_worse.log"),
                                   ("sta_slow.log", "sta_fast.log", "sta_fast.log")])
def test_corner_set_must_be_slow_and_fast(names):
    print(f"flow: corners of {', '.join(names)} rejected")
    with pytest.raises(flow.FlowError):
        flow.worst([sta(name) for name in names])


@pytest.mark.parametrize("name", ["sta_truncated.log", "sta_garbled.log", "sta_infinite.log", "sta_repeated.log",
                                  "sta_no_setup.log", "sta_no_antenna.log", "sta_unconstrained.log"])
def test_bad_timing_log_raises(name):
    print(f"flow: {name} rejected")
    with pytest.raises(flow.FlowError):
        sta(name)


def test_empty_timing_log_raises():
    print("flow: empty timing log rejected")
    with pytest.raises(flow.FlowError):
        flow.parse_sta("")


@pytest.mark.parametrize("name, expected", [("route_clean.json", 0), ("route_three.json", 3)])
def test_route_violations(name, expected):
    print(f"flow: {name} gives {expected} detailed route violations")
    assert flow.route_drc((CASES / name).read_text()) == expected


@pytest.mark.parametrize("name", ["route_no_count.json", "route_text.json", "route_truncated.json"])
def test_bad_route_metrics_raise(name):
    print(f"flow: {name} rejected")
    with pytest.raises(flow.FlowError):
        flow.route_drc((CASES / name).read_text())


def test_register_count():
    print("flow: flip-flops counted in the synthesised netlist")
    assert flow.registers((CASES / "netlist_kept.v").read_text()) == 2
    assert flow.registers((CASES / "netlist_no_registers.v").read_text()) == 0


def test_missing_report_raises(tmp_path):
    print("flow: a missing report is an error")
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_report.json")
