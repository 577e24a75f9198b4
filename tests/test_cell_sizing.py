# ----------------------------------------------------------------------------
# test_cell_sizing.py: figures and choice of the bit-cell sizing sweep
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sweeps"))
import cell_sizing  # noqa: E402

SIZE = {"pd": (0.64, 0.15), "pu": (0.42, 0.25), "ax": (0.42, 0.15)}


def corner_rows(**changes):
    """Rows of every corner that pass each rule, with some figures changed."""
    base = {"read_current_ua": 100.0, "split_mv": 400.0, "write_ns": 0.3,
            "disturb_margin_v": 0.4, "snm_mv": 300.0, "leakage_na": 0.1}
    rows = []
    for corner in cell_sizing.CORNERS:
        row = dict(base, corner=corner)
        row.update(changes.get(corner, {}))
        rows.append(row)
    return rows


# Trip point and write time

def test_trip_point_of_a_known_line():
    q = np.linspace(0.0, 1.8, 181)
    qb = 1.8 - 2.0 * q
    assert cell_sizing.diagonal_crossing(q, qb) == pytest.approx(0.6, abs=1e-6)


def test_trip_point_without_crossing_raises():
    q = np.linspace(0.0, 1.8, 181)
    with pytest.raises(ValueError):
        cell_sizing.diagonal_crossing(q, q + 0.1)
    with pytest.raises(ValueError):
        cell_sizing.diagonal_crossing(q, np.full_like(q, np.nan))


def test_write_time_takes_the_later_node_in_both_orders():
    values = {"write_wl": 1.0e-9, "write_q": 1.1e-9, "write_qb": 1.3e-9}
    assert cell_sizing.write_time_ns(values) == pytest.approx(0.3)
    values = {"write_wl": 1.0e-9, "write_q": 1.3e-9, "write_qb": 1.1e-9}
    assert cell_sizing.write_time_ns(values) == pytest.approx(0.3)


def test_unfinished_write_never_passes():
    assert cell_sizing.write_time_ns({"write_wl": 1e-9, "write_q": 1.1e-9}) == math.inf


# Worst over corners

def test_worst_write_and_margin_in_both_orders():
    line = cell_sizing.summarize(SIZE, corner_rows(tt={"write_ns": 0.2}, ss={"write_ns": 0.45}))
    assert line["write_ns_worst"] == pytest.approx(0.45)
    line = cell_sizing.summarize(SIZE, corner_rows(tt={"write_ns": 0.45}, ss={"write_ns": 0.2}))
    assert line["write_ns_worst"] == pytest.approx(0.45)

    line = cell_sizing.summarize(SIZE, corner_rows(fs={"snm_mv": 250.0}, sf={"snm_mv": 280.0}))
    assert line["snm_mv_worst"] == pytest.approx(250.0)
    line = cell_sizing.summarize(SIZE, corner_rows(fs={"snm_mv": 280.0}, sf={"snm_mv": 250.0}))
    assert line["snm_mv_worst"] == pytest.approx(250.0)


def test_rules_reject():
    assert cell_sizing.summarize(SIZE, corner_rows())["kept"]
    cases = {
        "read": {"sf": {"read_current_ua": 10.0}},
        "write": {"ss": {"write_ns": 0.8}},
        "snm": {"fs": {"snm_mv": 100.0}},
        "leakage": {"ff85": {"leakage_na": 1.6}},
    }
    for rule, changes in cases.items():
        line = cell_sizing.summarize(SIZE, corner_rows(**changes))
        assert not line["kept"]
        assert rule in line["fails"].split()


def test_lost_corner_never_passes():
    rows = [row for row in corner_rows() if row["corner"] != "ss"]
    line = cell_sizing.summarize(SIZE, rows)
    assert not line["kept"]
    rows = corner_rows()
    del rows[0]["snm_mv"]
    assert not cell_sizing.summarize(SIZE, rows)["kept"]


def test_error_row_never_passes():
    rows = corner_rows()
    rows[1]["error"] = "transient exit 1"
    line = cell_sizing.summarize(SIZE, rows)
    assert not line["kept"]
    assert "error" in line["fails"]


# Choice

def test_choice_is_the_least_area_with_leakage_in_hand():
    small = dict(SIZE, pd=(0.55, 0.15))
    leaky = dict(SIZE, pd=(0.42, 0.15))
    lines = [
        cell_sizing.summarize(SIZE, corner_rows()),
        cell_sizing.summarize(small, corner_rows()),
        cell_sizing.summarize(leaky, corner_rows(ff85={"leakage_na": 0.7})),
    ]
    assert lines[2]["kept"]
    assert cell_sizing.choose(lines) is lines[1]
    assert cell_sizing.choose(lines[::-1]) is lines[1]


def test_no_choice_when_nothing_is_kept():
    line = cell_sizing.summarize(SIZE, corner_rows(sf={"read_current_ua": 5.0}))
    assert cell_sizing.choose([line]) is None
