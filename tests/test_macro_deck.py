# ----------------------------------------------------------------------------
# test_macro_deck.py: clock and input timing of the macro decks
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

import macro_deck
import pattern


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


def pwl_points(line):
    points = re.findall(r"([0-9.]+)n (\S+?)(?=[ )])", line.split("pwl(")[1])
    return [(float(t), v) for t, v in points]


def test_march_clock_and_write_enable():
    text = macro_deck.deck("t", pattern.march(), 3, ["v(clk)"], "t.dat")
    assert "pulse(0 {vdd} 10.0n 0.1n 0.1n 4.9n 10.0n)" in source_line(text, "vclk")
    points = pwl_points(source_line(text, "vwe"))
    # WE falls for the first read: 1 ns after the fall of cycle 15 (rise 160 ns)
    assert points[1] == (166.0, "{vdd}") and points[2] == (166.1, "0")
    assert ".tran 10p 650.0n 0 500p" in text


def test_long_clock_deck():
    cycle = pattern.LONG_CYCLE_NS
    text = macro_deck.deck("t", pattern.long_clock(), 3, ["v(clk)"], "t.dat", cycle_ns=cycle)
    assert "pulse(0 {vdd} 10.0n 0.1n 0.1n 49.9n 100.0n)" in source_line(text, "vclk")
    points = pwl_points(source_line(text, "vwe"))
    # WE falls for the first read: 1 ns after the fall of cycle 1 (rise 110 ns)
    assert points[1] == (161.0, "{vdd}") and points[2] == (161.1, "0")
    assert ".tran 10p 610.0n 0 500p" in text


def test_hold_time_inputs_follow_the_rise():
    text = macro_deck.deck("t", pattern.address_pass(), 3, ["v(clk)"], "t.dat", after_rise_ns=0.5)
    points = pwl_points(source_line(text, "vwe"))
    # WE falls 0.5 ns after the rise of cycle 15 (160 ns)
    assert points[1] == (160.5, "{vdd}") and points[2] == (160.6, "0")


def test_static_trim_without_codes_in_the_sequence():
    text = macro_deck.deck("t", pattern.march(), 6, ["v(clk)"], "t.dat")
    assert source_line(text, "vtrim0") == "vtrim0 trim0_s 0 0"
    assert source_line(text, "vtrim1") == "vtrim1 trim1_s 0 {vdd}"
    assert source_line(text, "vtrim2") == "vtrim2 trim2_s 0 {vdd}"


def test_trim_stepped_between_cycles():
    sequence = [pattern.Access(False, 0, 0, trim=code) for code in (0, 1, 2, 5)]
    text = macro_deck.deck("t", sequence, 3, ["v(clk)"], "t.dat")
    # TRIM0 rises for cycle 1 (1 ns after the fall of cycle 0 at 15 ns),
    # falls for cycle 2 and rises again for cycle 3
    assert pwl_points(source_line(text, "vtrim0")) == [
        (0.0, "0"), (16.0, "0"), (16.1, "{vdd}"), (26.0, "{vdd}"), (26.1, "0"), (36.0, "0"), (36.1, "{vdd}")]
    assert pwl_points(source_line(text, "vtrim2")) == [(0.0, "0"), (36.0, "0"), (36.1, "{vdd}")]


def test_missing_code_takes_the_deck_trim():
    sequence = [pattern.Access(False, 0, 0, trim=7), pattern.Access(False, 0, 0)]
    text = macro_deck.deck("t", sequence, 4, ["v(clk)"], "t.dat")
    assert pwl_points(source_line(text, "vtrim0")) == [(0.0, "{vdd}"), (16.0, "{vdd}"), (16.1, "0")]
    assert pwl_points(source_line(text, "vtrim2")) == [(0.0, "{vdd}")]


def test_idle_cycles_lower_chip_enable():
    text = macro_deck.deck("t", pattern.trim_history(), 3, ["v(clk)"], "t.dat")
    # cycles 3 and 4 are idle: CE falls after cycle 2's fall (35 ns) and
    # rises after cycle 4's (55 ns)
    assert pwl_points(source_line(text, "vce")) == [
        (0.0, "{vdd}"), (36.0, "{vdd}"), (36.1, "0"), (56.0, "0"), (56.1, "{vdd}")]


def test_trim_sweep_reads_every_code_upward():
    codes = [a.trim for a in pattern.trim_codes()]
    assert codes == list(range(pattern.CODES))
    assert all(not a.write and not a.idle for a in pattern.trim_codes())


# ----------------------------------------------------------------------------
# Sense amplifier probes read from its netlist
# ----------------------------------------------------------------------------

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "sense_netlists"


def test_tail_size_and_replica():
    assert macro_deck.tail_size(CASES / "gates_on_lines.spice") == (1.2, 0.15)
    assert macro_deck.tail_size(CASES / "isolated_inputs.spice") == (2.5, 0.2)
    replica = macro_deck.tail_replica_lines(CASES / "isolated_inputs.spice")
    assert any("L=0.2 W=2.5" in line and "xdut.se" in line for line in replica)


def test_inputs_on_the_bit_lines_are_probed_there():
    assert macro_deck.input_vectors(4, netlist=CASES / "gates_on_lines.spice") == (
        "v(xdut.bl4)", "v(xdut.blb4)")
    assert macro_deck.input_vectors(15, netlist=CASES / "gates_on_lines.spice") == (
        "v(xdut.bl15)", "v(xdut.blb15)")


def test_inner_inputs_keep_their_sides_and_the_drawn_names():
    # The right unit is listed first in this netlist, and the sides still
    # come out as (left, right)
    netlist = CASES / "isolated_inputs.spice"
    assert macro_deck.input_vectors(4, netlist=netlist) == ("v(xdut.xcol4.xsense.inl)", "v(xdut.xcol4.xsense.inr)")
    assert macro_deck.input_vectors(15, netlist=netlist) == ("v(xdut.xcol15.xsense_inl)", "v(xdut.xcol15.xsense_inr)")
    assert macro_deck.input_vectors(15, drawn=False, netlist=netlist)[0] == "v(xdut.xcol15.xsense.inl)"


def test_netlist_without_tail_or_inputs_fails():
    with pytest.raises(ValueError):
        macro_deck.tail_size(CASES / "no_tail.spice")
    with pytest.raises(ValueError):
        macro_deck.sense_inputs(CASES / "no_tail.spice")
    with pytest.raises(FileNotFoundError):
        macro_deck.tail_size(CASES / "missing.spice")
