# ----------------------------------------------------------------------------
# test_error_model.py: model equations and waveform measures
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import error_model  # noqa: E402
import model  # noqa: E402


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def test_crossing_of_a_ramp_in_both_directions():
    time = np.linspace(0, 1e-9, 101)
    ramp = time * 1e9
    assert error_model.crossing(time, ramp, 0.25) == pytest.approx(0.25e-9)
    assert error_model.crossing(time, 1 - ramp, 0.25, rising=False) == pytest.approx(0.75e-9)
    with pytest.raises(error_model.ModelError):
        error_model.crossing(time, ramp, 0.25, rising=False)


def test_crossing_after_a_given_time():
    time = np.linspace(0, 2e-9, 201)
    pulse = np.where((time > 0.2e-9) & (time < 0.4e-9), 1.0, 0.0) + np.where(time > 1.5e-9, 1.0, 0.0)
    assert error_model.crossing(time, pulse, 0.5) < 0.25e-9
    assert error_model.crossing(time, pulse, 0.5, after=1e-9) == pytest.approx(1.5e-9, abs=1e-11)


def test_slew_and_onset_of_a_known_split():
    # 4 mV/ps from 30 ps after the word line's half-supply point at 1 ns
    time = np.linspace(0, 2e-9, 2001)
    split = np.clip(4e9 * (time - 1.03e-9), 0, None)
    slew, onset = error_model.slew_and_onset(time, split, 1e-9)
    assert slew == pytest.approx(4.0, rel=1e-3)
    assert onset == pytest.approx(30.0, abs=0.5)


def test_a_flat_split_has_no_slew():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(error_model.ModelError):
        error_model.slew_and_onset(time, np.full_like(time, 0.1), 1e-9)


def test_garbled_waveforms_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(error_model.ModelError):
        error_model.crossing(time, time[:5], 0.5)
    with pytest.raises(error_model.ModelError):
        error_model.crossing(time[::-1], time, 0.5)
    with pytest.raises(error_model.ModelError):
        error_model.value_at(time, np.full_like(time, math.nan), 0.5e-9)
    with pytest.raises(error_model.ModelError):
        error_model.value_at(time, time, 2e-9)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def test_split_is_slew_times_delay_past_onset():
    splits = error_model.split_mv(4.0, 10.0, [10.0, 20.0, 45.0])
    assert list(splits) == pytest.approx([0.0, 40.0, 140.0])


def test_die_failure_at_two_sigma():
    # 2 Q(2) = 0.0455 a column, 1 - (1 - 0.0455)^16 = 0.525 a die
    assert error_model.column_failure(16.0, 8.0) == pytest.approx(0.04550, rel=1e-3)
    assert error_model.die_failure(16.0, 8.0) == pytest.approx(0.5254, rel=1e-3)
    assert error_model.die_failure(48.0, 8.0) < 1e-7


def test_no_split_fails_for_certain():
    assert list(error_model.die_failure([-5.0, 0.0], 8.0)) == [1.0, 1.0]
    with pytest.raises(error_model.ModelError):
        error_model.die_failure(10.0, 0.0)


def test_first_passing_code_in_both_orders():
    assert error_model.first_passing_code([0.9, 0.4, 0.6, 0.1]) == 1
    assert error_model.first_passing_code([0.1, 0.6, 0.4, 0.9]) == 0
    assert error_model.first_passing_code([1.0] * 8) == 8
    assert error_model.predicted_code(1) == 2
    assert error_model.predicted_code(7) == 7


def test_offset_sigma_is_rms_about_zero():
    assert error_model.offset_sigma([3.0, -3.0, 4.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    assert error_model.offset_sigma([2.0, 2.5, 3.0, 3.5]) == pytest.approx(math.sqrt(7.875))
    assert error_model.offset_sigma([1.5, 1.5, 2.0, 3.0]) == pytest.approx(math.sqrt(4.375))


def test_offset_draws_that_do_not_differ_fail():
    with pytest.raises(error_model.ModelError):
        error_model.offset_sigma([1.5, 1.5, 1.5, 2.0])
    with pytest.raises(error_model.ModelError):
        error_model.offset_sigma([1.0, 2.0, 3.0])
    with pytest.raises(error_model.ModelError):
        error_model.offset_sigma([1.0, 2.0, math.nan, 3.0])


def test_error_is_a_magnitude_in_both_orders():
    assert error_model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert error_model.error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(error_model.ModelError):
        error_model.error_pct(10.0, 0.0)


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def test_wrdata_reader_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_wrdata(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(se)\n" + "\n".join(f"{k}e-12 x" for k in range(20)) + "\n")
    with pytest.raises(model.BenchError):
        model.read_wrdata(garbled)
    wrong_scale = tmp_path / "scale.dat"
    wrong_scale.write_text("frequency v(se)\n" + "\n".join(f"{k} 1" for k in range(20)) + "\n")
    with pytest.raises(model.BenchError):
        model.read_wrdata(wrong_scale)
    assert len(model.read_wrdata(wrong_scale, scale="frequency")["v(se)"]) == 20


def test_read_path_figures_take_the_split_at_the_tail_onset():
    # SE rises through 0.45 V (1.8 V / 4) at 3.0 ns; the split there is 120 mV
    time = np.linspace(1.8e-9, 4.4e-9, 2601)
    se = np.clip((time - 2.9e-9) * 4.5e9, 0, 1.8)
    blb = np.full_like(time, 1.8)
    bl = 1.8 - np.clip(4e9 * (time - 2.97e-9), 0, None)
    wl = np.clip((time - 2.5e-9) * 9e9, 0, 1.8)
    data = {"time": time, "v(se)": se, "v(bl)": bl, "v(blb)": blb, "v(wl0)": wl}
    figures, _ = model.read_path_figures(data, 1.8, 3)
    assert figures["t_se"] == pytest.approx(3.0e-9, abs=1e-12)
    assert figures["split_mv"] == pytest.approx(120.0, abs=1.0)
    assert figures["t_wl"] == pytest.approx(2.6e-9, abs=1e-12)


def test_model_table_has_the_plotted_header():
    result = {"vdd": 1.62, "temp": 27, "slew": 4.0, "onset": 10.0, "delays": [10.0 + 30 * c for c in range(8)]}
    lines = model.table_lines("tt", 27, [result, dict(result, temp=85)], 8.0)
    assert lines[0] == "| Corner | Supply (V) | Code | Split (mV) | P(fail) |"
    assert len(lines) == 2 + 8
    assert lines[3].startswith("| tt | 1.62 | 1 | 120.0 |")


def test_draw_header_turns_mismatch_on_with_its_own_seed(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text("* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 num_threads=1\n.temp 27\n")
    text = pathlib.Path(model.draw_header(source, 7005, tmp_path / "draw.spice")).read_text()
    assert ".param MC_MM_SWITCH=1\n.include models.spice" in text
    assert ".option seed=7005 num_threads=1" in text
    source.write_text("* tt\n.include models.spice\n.option seed=1\n")
    with pytest.raises(model.BenchError):
        model.draw_header(source, 7005, tmp_path / "draw.spice")


def test_input_devices_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt inv A Y VDD VSS", "XMINL0 y a 0 0 sky130_fd_pr__nfet_01v8 l=9 w=9 nf=1", ".ends inv",
        ".subckt sense_amp BL BLB SE SAQ SAQB VDD VSS",
        "XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1",
        "XMINL0 xl inl tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1",
        "XMINL1 xl inl tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1",
        "XMINR0 xr inr tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1",
        "XMINR1 xr inr tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1",
        ".ends sense_amp", ""]))
    assert model.input_devices(netlist) == ((2.0, 0.15), (1.5, 0.5), 2)
    netlist.write_text(netlist.read_text().replace("XMINR1", "* XMINR1"))
    with pytest.raises(model.BenchError):
        model.input_devices(netlist)
    netlist.write_text(".subckt inv A Y VDD VSS\n.ends inv\n")
    with pytest.raises(model.BenchError):
        model.input_devices(netlist)
