# ----------------------------------------------------------------------------
# test_crossings.py: configuration of the crossing runs
# ----------------------------------------------------------------------------

import tomllib

import pytest

import crossings

CASES = crossings.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def generated():
    return tomllib.loads(crossings.configuration_text(crossings.load(crossings.CONFIG)))


def test_eight_crossings(generated):
    corners = {(c["process"], c["temp"], c["vdd"]) for c in generated["corner"]}
    assert corners == {(p, t, v) for p in ("ss", "ff") for t in (-40, 85) for v in (1.62, 1.98)}
    assert len(generated["corner"]) == 8


def test_rc_follows_process(generated):
    for corner in generated["corner"]:
        expected = "high" if corner["process"] == "ss" else "low"
        assert corner["res"] == corner["cap"] == expected, corner["name"]


def test_names_tell_crossings_apart(generated):
    names = {c["name"]: c for c in generated["corner"]}
    assert names["ss_m40c_1v62"]["temp"] == -40
    assert names["ss_m40c_1v62"]["vdd"] == 1.62
    assert names["ff_85c_1v98"]["temp"] == 85
    assert names["ff_85c_1v98"]["vdd"] == 1.98


def test_every_row_at_every_crossing(generated):
    names = [c["name"] for c in generated["corner"]]
    assert {row["name"] for row in generated["spec"]} == set(crossings.ROWS)
    for row in generated["spec"]:
        assert row["corners"] == names


def test_limits_kept_and_samples_replaced(generated):
    rows = {row["name"]: row for row in generated["spec"]}
    assert rows["write_time"]["max"] == 1.0
    assert rows["write_time"]["samples"] == 8
    assert rows["read_snm"]["min"] == 60
    assert rows["read_snm"]["samples"] == 40
    assert rows["sense_offset_sigma"]["statistic"] == "sigma"


def test_benches_and_cells_copied(generated):
    assert [b["name"] for b in generated["bench"]] == list(crossings.BENCHES)
    assert "sky130_fd_sc_hd__buf_2" in {c["name"] for c in generated["cell"]}
    assert "bitcell" in generated["library"]["cells"]


def test_missing_bench_fails(monkeypatch):
    monkeypatch.setattr(crossings, "BENCHES", crossings.BENCHES + ("no_such_bench",))
    with pytest.raises(SystemExit, match="no_such_bench"):
        crossings.configuration_text(crossings.load(crossings.CONFIG))


def test_missing_row_fails(monkeypatch):
    monkeypatch.setattr(crossings, "ROWS", {**crossings.ROWS, "no_such_row": None})
    with pytest.raises(SystemExit, match="no_such_row"):
        crossings.configuration_text(crossings.load(crossings.CONFIG))


def test_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        crossings.load(CASES / "crossings_garbled.toml")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.load(tmp_path / "absent.toml")
