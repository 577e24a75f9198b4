# ----------------------------------------------------------------------------
# test_sweep_table.py: trim sweep table
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import sweep_table  # noqa: E402


def die_log(folder, split, access, bits=512, rejected=0, code=2):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"probe_code0_bits = 15\nfirst_code = {code - 1}\ntrim_code = {code}\nrejected = {rejected}\n"
        f"correct_bits = {bits}\naccess_ns = {access}\nsplit_mv = {split}\ncpu_s = 700.0\n")


def test_split_over_sigma_and_result(tmp_path):
    die_log(tmp_path / "tt_sample_1", 160.0, 1.9)
    die_log(tmp_path / "tt_sample_2", 80.0, 2.1, bits=511)
    rows = sweep_table.dice("tt", tmp_path)
    lines = sweep_table.table("tt", rows, 8.0)
    assert "| tt | 1 | 1 | 2 | 160.0 | 20.00 | 1.900 | pass | 700 |" in lines
    assert "| tt | 2 | 1 | 2 | 80.0 | 10.00 | 2.100 | fail | 700 |" in lines


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_summary_takes_the_least_split_and_slowest_access_in_either_order(tmp_path, order):
    values = {1: (160.0, 1.9), 2: (40.0, 2.4)}
    for sample, die in zip(order, (1, 2)):
        die_log(tmp_path / f"ss_sample_{sample}", *values[die])
    line = sweep_table.summary("ss", sweep_table.dice("ss", tmp_path), 8.0)[0]
    assert "least split 40.0 mV (5.00 sigma)" in line and "slowest access 2.400 ns" in line


def test_rejected_die_is_counted(tmp_path):
    die_log(tmp_path / "ff_sample_1", 100.0, 1.0, rejected=1, code=7)
    rows = sweep_table.dice("ff", tmp_path)
    assert "rejected" in sweep_table.table("ff", rows, 8.0)[2]
    assert "1 failed or rejected" in sweep_table.summary("ff", rows, 8.0)[0]


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "tt_sample_1"
    folder.mkdir()
    (folder / "command.log").write_text("first_code = 1\ntrim_code = 2\n")
    with pytest.raises(sweep_table.TableError):
        sweep_table.dice("tt", tmp_path)


def test_garbled_figure_fails(tmp_path):
    die_log(tmp_path / "tt_sample_1", "nan-ish", 1.9)
    with pytest.raises(sweep_table.TableError):
        sweep_table.dice("tt", tmp_path)


def test_no_dice_fails(tmp_path):
    with pytest.raises(sweep_table.TableError):
        sweep_table.dice("tt", tmp_path)


def test_offset_sigma_is_read_at_its_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      'sense_offset_sigma,"ss, sigma of 30 samples",7.5,mV,schematic\n'
                      'sense_offset_sigma,"tt, sigma of 30 samples",6.25,mV,schematic\n'
                      "trim_step,tt,50,mV,schematic\n")
    assert sweep_table.offset_sigma(values, "tt") == pytest.approx(6.25)
    assert sweep_table.offset_sigma(values, "ss") == pytest.approx(7.5)


def test_offset_sigma_that_is_garbled_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\nsense_offset_sigma,"tt, sigma of 30 samples",abc,mV,x\n')
    with pytest.raises(sweep_table.TableError):
        sweep_table.offset_sigma(values, "tt")


def test_offset_sigma_missing_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(sweep_table.TableError):
        sweep_table.offset_sigma(values, "tt")
    with pytest.raises(sweep_table.TableError):
        sweep_table.offset_sigma(tmp_path / "none.csv", "tt")
