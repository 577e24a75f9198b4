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

BLOCKS = ROOT / "tests" / "cases" / "model" / "blocks"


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
# Split model
# ----------------------------------------------------------------------------

# 3 mV/ps from t0 = 30 ps; the quadratic start opens at 10 ps and joins the
# line at 50 ps, where both give 60 mV.
KNOWN = error_model.Split(slew=3.0, onset=30.0, opening=10.0)


def test_split_known_answers():
    delays = [-50.0, 10.0, 20.0, 30.0, 50.0, 60.0, 100.0]
    assert KNOWN.join == pytest.approx(50.0)
    assert list(KNOWN(delays)) == pytest.approx([0.0, 0.0, 3.75, 15.0, 60.0, 90.0, 210.0])


def test_split_has_no_step_in_value_or_slope():
    for point in (KNOWN.join, KNOWN.opening):
        below, at, above = KNOWN([point - 1e-6, point, point + 1e-6])
        assert below == pytest.approx(at, abs=1e-5)
        assert above == pytest.approx(at, abs=1e-5)
    slope = np.diff(KNOWN([KNOWN.join - 2e-3, KNOWN.join - 1e-3, KNOWN.join + 1e-3, KNOWN.join + 2e-3])) / 1e-3
    assert slope[0] == pytest.approx(3.0, abs=1e-2)
    assert slope[-1] == pytest.approx(3.0, abs=1e-9)


def test_split_is_zero_before_the_word_line_and_never_negative():
    delays = np.linspace(-300, 300, 6001)
    splits = KNOWN(delays)
    assert np.all(splits >= 0)
    assert np.all(splits[delays < KNOWN.opening] == 0)
    assert np.all(np.diff(splits) >= 0)


@pytest.mark.parametrize("parameters", [(0.0, 30.0, 10.0), (-3.0, 30.0, 10.0), (3.0, 30.0, 30.0),
                                        (3.0, 30.0, 40.0), (3.0, math.nan, 10.0), (math.inf, 30.0, 10.0)])
def test_impossible_splits_fail(parameters):
    with pytest.raises(error_model.ModelError):
        error_model.Split(*parameters)


def column_read(split=KNOWN, scale=1.0, step=0.5):
    delays = np.arange(-100.0, 400.0, step)
    return delays, scale * split(delays)


def test_fit_recovers_a_known_split():
    split, rms = error_model.fit_split(*column_read(), 200.0)
    assert split.slew == pytest.approx(3.0, rel=1e-4)
    assert split.onset == pytest.approx(30.0, abs=0.01)
    assert split.opening == pytest.approx(10.0, abs=0.05)
    assert rms < 0.01


def test_fit_of_twice_the_split_and_of_a_later_opening():
    split, _ = error_model.fit_split(*column_read(scale=2.0), 200.0)
    assert split.slew == pytest.approx(6.0, rel=1e-4)
    assert split.onset == pytest.approx(30.0, abs=0.01)
    late = error_model.Split(slew=1.5, onset=70.0, opening=20.0)
    split, _ = error_model.fit_split(*column_read(late), 300.0)
    assert (split.slew, split.onset, split.opening) == pytest.approx((1.5, 70.0, 20.0), abs=0.05)


def test_fit_ignores_the_read_past_its_stop():
    delays, splits = column_read()
    # The split past 200 ps bends over, which the fit must not see
    bent = np.where(delays > 200, KNOWN(200.0) + 0.5 * (delays - 200), splits)
    split, _ = error_model.fit_split(delays, bent, 200.0)
    assert split.slew == pytest.approx(3.0, rel=1e-3)
    with pytest.raises(error_model.ModelError, match="misses"):
        error_model.fit_split(delays, np.where(delays > 120, KNOWN(120.0) + 0.2 * (delays - 120), splits), 390.0)


def test_fit_of_a_swapped_split_fails():
    with pytest.raises(error_model.ModelError):
        error_model.fit_split(*column_read(scale=-1.0), 200.0)


def test_fit_of_a_step_fails():
    delays, _ = column_read()
    step = np.where(delays > 20.0, 100.0, 0.0)
    with pytest.raises(error_model.ModelError):
        error_model.fit_split(delays, step, 200.0)


def test_fit_of_missing_or_garbled_reads_fails():
    delays, splits = column_read()
    with pytest.raises(error_model.ModelError, match="cover"):
        error_model.fit_split(delays, splits, 500.0)
    with pytest.raises(error_model.ModelError):
        error_model.fit_split(delays[::-1], splits, 200.0)
    with pytest.raises(error_model.ModelError):
        error_model.fit_split(delays, np.where(delays > 50, np.nan, splits), 200.0)
    with pytest.raises(error_model.ModelError):
        error_model.fit_split(delays, np.zeros_like(splits), 200.0)
    with pytest.raises(error_model.ModelError):
        error_model.fit_split(delays[:10], splits[:10], delays[5])


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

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


def test_model_table_has_the_plotted_header():
    split = error_model.Split(slew=4.0, onset=10.0, opening=-5.0)
    result = {"vdd": 1.62, "temp": 27, "split": split, "delays": [-20.0 + 30 * c for c in range(8)]}
    lines = model.table_lines("ss", [result, dict(result, vdd=1.8, temp=-40)], 8.0)
    assert lines[0] == "| Corner | Supply (V) | Temperature (C) | Code | Split (mV) | P(fail) |"
    assert len(lines) == 2 + 16
    assert lines[2] == "| ss | 1.62 | 27 | 0 | 0.0 | 1.000e+00 |"
    assert lines[3].startswith("| ss | 1.62 | 27 | 1 | 15.0 |")
    assert lines[4].startswith("| ss | 1.62 | 27 | 2 | 120.0 |")
    assert lines[10].startswith("| ss | 1.80 | -40 | 0 |")


def test_conditions_of_a_cold_and_the_typical_corner():
    assert model.conditions_of(1.62, -40, 1.62, 27) == [(1.62, -40), (1.8, -40), (1.98, -40), (1.62, 27)]
    assert model.conditions_of(1.8, 27, 1.62, 27) == [(1.62, 27), (1.8, 27), (1.98, 27)]
    assert model.tag(1.62, -40) == "1v62_m40c"


def test_codes_asked_for_must_be_codes():
    with pytest.raises(model.BenchError):
        model.main(["--codes", "1,x"])
    with pytest.raises(model.BenchError):
        model.main(["--codes", "8"])


def test_row_enable_edge_starts_at_one_percent():
    time = np.linspace(0, 2e-9, 2001)
    rowen = np.clip((time - 1.0e-9) / 0.1e-9, 0, 1) * 1.8
    points = model.row_enable_edge(time, rowen, 1.8)
    assert points[0] == (0.0, pytest.approx(0.018))
    assert points[-1][0] == pytest.approx(0.098e-9, abs=1e-15)
    assert points[-1][1] == pytest.approx(1.782)
    assert model.rise_ps(time, rowen, 1.8, 0.5e-9) == pytest.approx(80.0, abs=0.01)
    with pytest.raises(error_model.ModelError):
        model.row_enable_edge(time, np.zeros_like(time), 1.8)


# ----------------------------------------------------------------------------
# Run analysis on made-up waveforms
# ----------------------------------------------------------------------------

VDD = 1.8
ON = 1e-3


def ramp(time, start_ns, length_ns, low=0.0, high=VDD):
    return low + (high - low) * np.clip((time - start_ns * 1e-9) / (length_ns * 1e-9), 0, 1)


def timing_run(code, row_late_ps=0.0, cut_ahead_ps=None):
    """Row half-supply point at 1.1 ns, SE from 1.2 ns + 30 ps a code over
    300 ps, so the replica reaches 1% of its current 3 ps later."""
    time = np.arange(0, 2.0e-9, 1e-12)
    se_start = 1.2 + 0.03 * code
    decision = se_start + 0.003
    fall = decision + 0.2 if cut_ahead_ps is None else decision - cut_ahead_ps / 1000
    row = ramp(time, 1.05 + row_late_ps / 1000, 0.1) - ramp(time, fall, 0.1)
    se = ramp(time, se_start, 0.3)
    return {"time": time, "v(wl0)": row, "v(se)": se, "v(rowen)": ramp(time, 1.0, 0.1),
            "i(vtailrep_se)": ON * se / VDD, "i(vtailrep_on)": np.full_like(time, ON)}


NAMES = {"word_line": "v(wl0)", "se": "v(se)", "row_enable": "v(rowen)"}


def test_timing_known_answers():
    runs = [timing_run(code, row_late_ps=5.0 if code == 0 else 0.0, cut_ahead_ps=50.0 if code == 3 else None)
            for code in range(8)]
    figures = model.timing_figures(runs, NAMES, VDD)
    assert figures["delays"] == pytest.approx([103.0 + 30 * code for code in range(8)], abs=0.5)
    assert figures["wl_spread_ps"] == pytest.approx(5.0, abs=0.5)
    assert figures["wl_at_decision"][3] == pytest.approx(0.5, abs=0.01)
    assert figures["wl_at_decision"][5] == pytest.approx(1.0)
    assert figures["wl_rise_ps"] == pytest.approx(80.0, abs=1.0)
    assert figures["row_enable"][-1][0] == pytest.approx(98e-12, abs=1e-12)


def test_timing_spread_in_both_orders():
    early = [timing_run(code, row_late_ps=-7.0 if code == 2 else 0.0) for code in range(8)]
    assert model.timing_figures(early, NAMES, VDD)["wl_spread_ps"] == pytest.approx(7.0, abs=0.5)
    late = [timing_run(code, row_late_ps=3.0 if code == 6 else 0.0) for code in range(8)]
    assert model.timing_figures(late, NAMES, VDD)["wl_spread_ps"] == pytest.approx(3.0, abs=0.5)


def test_timing_without_a_row_or_a_vector_fails():
    runs = [timing_run(code) for code in range(8)]
    runs[7] = dict(runs[7], **{"v(wl0)": 0.3 * runs[7]["v(wl0)"]})
    with pytest.raises(model.BenchError, match="half the supply"):
        model.timing_figures(runs, NAMES, VDD)
    with pytest.raises(model.BenchError):
        model.timing_figures([timing_run(code) for code in range(7)], NAMES, VDD)
    with pytest.raises(model.BenchError, match="no vector"):
        model.timing_figures([timing_run(code) for code in range(8)], dict(NAMES, se="v(xdut.se)"), VDD)


# 2 mV/ps from t0 = 60 ps, opening at 10 ps, over 5 mV left by PCB
COLUMN_SPLIT = error_model.Split(slew=2.0, onset=60.0, opening=10.0)


def column_run(before_mv=5.0):
    time = np.arange(0, 1.8e-9, 1e-12)
    row = ramp(time, 0.85, 0.1)
    split = COLUMN_SPLIT((time - 0.9e-9) * 1e12) / 1000
    return {"time": time, "v(wl0)": row, "v(bl)": VDD - 2 * split, "v(blb)": np.full_like(time, VDD),
            "v(inl)": VDD - split, "v(inr)": np.full_like(time, VDD + before_mv / 1000)}


def test_column_split_known_answer():
    figures = model.column_split(column_run(), ["bl", "blb", "inl", "inr"], VDD, [50.0, 150.0, 250.0])
    split = figures["split"]
    assert (split.slew, split.onset, split.opening) == pytest.approx((2.0, 60.0, 10.0), abs=0.05)
    assert figures["before_mv"] == pytest.approx(5.0)
    assert figures["fit_rms"] < 0.05
    assert figures["column_rise_ps"] == pytest.approx(80.0, abs=1.0)


def test_column_split_of_the_wrong_sign_fails():
    with pytest.raises(model.BenchError, match="wrong sign"):
        model.column_split(column_run(), ["bl", "blb", "inr", "inl"], VDD, [50.0, 150.0, 250.0])
    with pytest.raises(model.BenchError, match="wrong sign"):
        model.column_split(column_run(), ["blb", "bl", "inl", "inr"], VDD, [50.0, 150.0, 250.0])
    with pytest.raises(model.BenchError, match="no vector"):
        model.column_split(column_run(), ["bl", "blb", "inl", "inx"], VDD, [50.0])


PROBES = {"word_line": "xdut.wl0", "se": "xdut.se", "bl": "xdut.bl15", "blb": "xdut.blb15",
          "left": "xdut.xcol15.xsense_inl", "right": "xdut.xcol15.xsense_inr"}


def macro_run():
    """Row half-supply point at 10.2 ns; the decision at 10.303 ns, where the
    inputs hold 60 mV and the bit lines 150 mV."""
    time = np.arange(9.5e-9, 11e-9, 1e-12)
    se = ramp(time, 10.3, 0.3)
    growth = np.clip((time - 10.2e-9) * 1e9, 0, None)
    return {"time": time, "v(xdut.wl0)": ramp(time, 10.15, 0.1), "v(xdut.se)": se,
            "v(xdut.bl15)": VDD - 0.150 * growth / 0.103, "v(xdut.blb15)": np.full_like(time, VDD),
            "v(xdut.xcol15.xsense_inl)": VDD - 0.060 * growth / 0.103,
            "v(xdut.xcol15.xsense_inr)": np.full_like(time, VDD),
            "i(vtailrep_se)": ON * se / VDD, "i(vtailrep_on)": np.full_like(time, ON)}


def test_agreement_known_answer_in_both_polarities():
    figures = model.agreement_figures(macro_run(), PROBES, VDD)
    assert figures["split"] == pytest.approx(60.0, abs=0.1)
    assert figures["bit_lines"] == pytest.approx(150.0, abs=0.1)
    assert figures["delay"] == pytest.approx(103.0, abs=0.5)
    swapped = dict(PROBES, left=PROBES["right"], right=PROBES["left"])
    assert model.agreement_figures(macro_run(), swapped, VDD)["split"] == pytest.approx(-60.0, abs=0.1)


def test_agreement_without_a_decision_fails():
    data = macro_run()
    data["v(xdut.se)"] = np.zeros_like(data["time"])
    with pytest.raises(model.BenchError):
        model.agreement_figures(data, PROBES, VDD)
    with pytest.raises(model.BenchError, match="no vector"):
        model.agreement_figures(macro_run(), dict(PROBES, left="xdut.xcol15.xsense.inl"), VDD)


def test_insert_before_one_line_only():
    assert model.insert_before("a\nrun\nb", r"run\s*$", ["x"]) == "a\nx\nrun\nb"
    with pytest.raises(model.BenchError):
        model.insert_before("a\nrun\nrun", r"run\s*$", ["x"])
    with pytest.raises(model.BenchError):
        model.insert_before("a\nb", r"run\s*$", ["x"])


# ----------------------------------------------------------------------------
# Netlists: the real blocks over small leaf cells
# ----------------------------------------------------------------------------

LEAVES = """
.subckt bitcell BL BLB WL VDD VSS
XMNL q qb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 nf=1
XMAR BLB WL qb VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
XMAL BL WL q VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
.ends
.subckt sense_amp BL BLB SE SAQ SAQB VDD VSS
XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
XMINL0 xl inl tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1
XMINR0 xr inr tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1
XMISOL inl SE BL VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
XMISOR inr SE BLB VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
.ends
.subckt precharge BL BLB PCB VDD
XM1 BL PCB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
.ends
.subckt nand3 A B C Y VDD VSS
XMA Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1
.ends
.subckt wl_driver AN WL VDD VSS
XMP WL AN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2
.ends
"""

# The drawn column's extraction: flat, its sense inputs named xsense_inl
FLAT_COLUMN = """
.subckt sram_column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCB WEN DIN SE SAQ SAQB VDD VSS
X0 xsense_xl xsense_inl xsense_tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
X1 xsense_xr xsense_inr xsense_tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
.ends
"""


def blocks(folder=BLOCKS, **edits):
    """The block files, each edited by replacing text, with the leaf cells."""
    texts = []
    for name in model.macro_deck.BLOCK_FILES:
        text = (folder / f"{name}.spice").read_text()
        for old, new in edits.get(name, []):
            assert old in text
            text = text.replace(old, new)
        texts.append(text)
    return texts


def design(leaves=LEAVES, flat=True, folder=BLOCKS, **edits):
    signoff = (FLAT_COLUMN if flat else (folder / "sram_column.spice").read_text()) + leaves
    return model.Circuit(model.Netlist(*blocks(folder, **edits), signoff), model.Netlist(signoff), "cells.spice")


def test_the_present_blocks_give_every_deck():
    present = design(folder=ROOT / "spice")
    edge = [(0.0, 0.018), (50e-12, 0.9), (100e-12, 1.782)]
    assert "xtimer" in model.timing_deck(present, "header.spice", [(1.8, 27)])
    assert "xrowdrv" in model.column_deck(present, "header.spice", 1.8, 27, edge)
    assert "xdut" in model.agreement_deck(present, "header.spice", 3, 1.8)[0]


def test_loads_of_the_lines_across_the_array():
    present = design()
    assert model.line_load(present, "SE") == pytest.approx(16 * 13.5e-15 + 5e-15)
    assert model.line_load(present, "PCB") == pytest.approx(16 * 4.09e-15 + 5e-15)
    assert model.line_load(present, "WL0") == pytest.approx(16 * 1.11e-15)

    # The macro's own wire outside the array, then a column with no share
    outside = design(segmora=[("coutse SE VSS 5f", "coutse SE VSS 12f")])
    assert model.line_load(outside, "SE") == pytest.approx(16 * 13.5e-15 + 12e-15)
    with pytest.raises(model.BenchError, match="no wire on SE"):
        model.line_load(design(sram_column_sch=[("cw_SE SE VSS 13.50f", "")]), "SE")


def test_sense_wire_follows_the_schematic_column():
    lines = model.sense_wire(design(), "xsense3")
    assert "cxsense3_inl xsense3.inl 0 1.041e-14" in lines
    assert "cxsense3_tail xsense3.tail 0 5.66e-15" in lines
    assert len(lines) == 9
    bare = design(sram_column_sch=[(line, "") for line in
                                   (BLOCKS / "sram_column_sch.spice").read_text().splitlines()
                                   if line.startswith("cw_xsense_")])
    with pytest.raises(model.BenchError):
        model.sense_wire(bare, "xsense3")


def test_row_gate_and_driver_are_the_decoders():
    nets = {"vdd": "vdd_m", "vss": "0", "rowen": "rowen", "wl0": "wl0"}
    assert model.row_gates(design(), nets) == ["xrowgate vdd_m vdd_m rowen sel0n vdd_m 0 nand3",
                                               "xrowdrv sel0n wl0 vdd_m 0 wl_driver"]
    moved = design(row_decoder=[("xsel0 PA0 PB0 ROWEN SEL0N", "xsel0 ROWEN PA0 PB0 SEL0N")])
    assert model.row_gates(moved, nets)[0] == "xrowgate rowen vdd_m vdd_m sel0n vdd_m 0 nand3"
    without = design(row_decoder=[("xsel0 PA0 PB0 ROWEN SEL0N", "xsel0 PA0 PB0 WLEN SEL0N")])
    with pytest.raises(model.BenchError, match="ROWEN"):
        model.row_gates(without, nets)


def test_cell_and_sense_nodes_from_the_leaves():
    assert model.storage_nodes(design()) == ["q", "qb"]
    assert model.sense_inputs(design()) == ["inl", "inr"]
    swapped = LEAVES.replace("XMAL BL WL q", "XMAL q WL BL")
    assert model.storage_nodes(design(leaves=swapped)) == ["q", "qb"]
    with pytest.raises(model.BenchError):
        model.storage_nodes(design(leaves=LEAVES.replace("XMAR BLB WL", "XMAR BLB VDD")))
    with pytest.raises(model.BenchError):
        model.sense_inputs(design(leaves=LEAVES.replace("XMINR0 xr inr", "XMINR0 xr inx")
                                  .replace("XMINL0", "XMINR1")))


def test_column_probes_follow_the_sense_inputs():
    assert model.column_probes(design()) == ["bl", "blb", "xcol.xsense.inl", "xcol.xsense.inr"]
    direct = LEAVES.replace("XMINL0 xl inl", "XMINL0 xl BL").replace("XMINR0 xr inr", "XMINR0 xr BLB")
    assert model.column_probes(design(leaves=direct)) == ["bl", "blb", "bl", "blb"]


def test_macro_probes_on_the_drawn_column():
    extracted = model.agreement_probes(design())
    assert extracted == {"word_line": "xdut.wl0", "se": "xdut.se", "bl": "xdut.bl15", "blb": "xdut.blb15",
                         "left": "xdut.xcol15.xsense_inl", "right": "xdut.xcol15.xsense_inr"}
    schematic = model.agreement_probes(design(flat=False))
    assert schematic["left"] == "xdut.xcol15.xsense.inl"
    with pytest.raises(model.BenchError):
        model.agreement_probes(design(leaves=LEAVES.replace("XMINR0 xr inr", "XMINR0 xr inq")))


def test_timing_deck_loads_se_and_stops_past_half_the_supply():
    text = model.timing_deck(design(), "header.spice", [(1.62, 27), (1.98, -40)])
    lines = text.splitlines()
    assert "xtimer dwl rden dpb biasen wel trim0 trim1 trim2 se cut rowen vdd_m 0 se_timer" in lines
    assert sum(line.endswith(" sense_amp") and " se " in line for line in lines) == 16
    assert "cwire_se se 0 2.21e-13" in lines
    assert "cxsense15_lat xsense15.lat 0 1.417e-14" in lines
    assert "xtailrep_se tailrep_se_d se 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1" in lines
    assert lines.count("stop when v(se) > 0.9720") == 8
    assert lines.count("stop when v(se) > 1.1880") == 8
    with pytest.raises(model.BenchError):
        model.timing_deck(design(leaves=LEAVES.replace("SAQ SAQB VDD VSS\nXMTAIL", "SAQ SAQB SEB VDD VSS\nXMTAIL")),
                          "header.spice", [(1.62, 27)])


def test_column_deck_presets_word_0_and_drives_its_row():
    edge = [(0.0, 0.0162), (50e-12, 0.8), (100e-12, 1.6038)]
    text = model.column_deck(design(), "header.spice", 1.62, 27, edge)
    lines = text.splitlines()
    assert "xrowgate vdd_m vdd_m rowen sel0n vdd_m 0 nand3" in lines
    assert ".ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}" in lines
    assert ".ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0" in lines
    assert sum(line.startswith("xcell") for line in lines) == 15
    assert "cwire_wl wl0 0 1.665e-14" in lines
    assert "vrowen rowen 0 pwl(0 0 800.000p 0.01620 850.000p 0.80000 900.000p 1.60380 1.8n 1.60380)" in lines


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
    netlist.write_text(netlist.read_text().replace("l=0.15 w=2", "l=0.15"))
    with pytest.raises(model.BenchError):
        model.input_devices(netlist)
    netlist.write_text(".subckt inv A Y VDD VSS\n.ends inv\n")
    with pytest.raises(model.BenchError):
        model.input_devices(netlist)
