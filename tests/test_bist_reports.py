# ----------------------------------------------------------------------------
# test_bist_reports.py: flow figures from written timing and route reports
# ----------------------------------------------------------------------------

import pathlib

import pytest

import bist_reports

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "bist_flow"


def timing(name):
    return bist_reports.read_timing((CASES / name).read_text())


def figures(capsys, timing_name, route_name="route_ok.json"):
    status = bist_reports.main([str(CASES / timing_name), str(CASES / route_name)])
    output = capsys.readouterr().out
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_worst_of_both_corners(capsys):
    status, values = figures(capsys, "timing_ok.log")
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(2.5)
    assert values["hold_slack_ns"] == pytest.approx(0.12)
    assert values["route_violations"] == 3
    assert values["cell_count"] == 250
    assert values["cell_area_um2"] == pytest.approx(2300.5)


def test_worst_corner_in_the_other_order(capsys):
    status, values = figures(capsys, "timing_swapped.log")
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(1.75)
    assert values["hold_slack_ns"] == pytest.approx(0.2)


def test_negative_slack_keeps_its_sign(capsys):
    status, values = figures(capsys, "timing_negative.log")
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.3)
    assert values["hold_slack_ns"] == pytest.approx(-0.05)


def test_slacks_by_check_and_corner():
    slacks, cells, area = timing("timing_ok.log")
    assert slacks["setup", "slow"] == pytest.approx(2.5)
    assert slacks["setup", "fast"] == pytest.approx(6.1)
    assert slacks["hold", "slow"] == pytest.approx(0.4)
    assert slacks["hold", "fast"] == pytest.approx(0.12)


def test_final_route_count_not_an_iteration():
    text = (CASES / "route_ok.json").read_text()
    assert bist_reports.read_violations(text) == 3


# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "timing_unconstrained.log",
    "timing_no_path.log",
    "timing_missing_corner.log",
    "timing_garbled.log",
    "timing_no_check.log",
])
def test_bad_timing_fails(name, capsys):
    with pytest.raises(bist_reports.ReportError):
        timing(name)
    status, values = figures(capsys, name)
    assert status == 1
    assert values == {}


@pytest.mark.parametrize("name", ["route_missing.json", "route_garbled.json"])
def test_bad_route_metrics_fail(name, capsys):
    status, values = figures(capsys, "timing_ok.log", name)
    assert status == 1
    assert values == {}


def test_missing_files_fail(capsys, tmp_path):
    status, _ = figures(capsys, str(tmp_path / "timing.log"))
    assert status == 1
    status, _ = figures(capsys, "timing_ok.log", str(tmp_path / "route.json"))
    assert status == 1
