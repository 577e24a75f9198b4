# ----------------------------------------------------------------------------
# test_macro_deck.py: clock and input timing of the macro decks
# ----------------------------------------------------------------------------

import re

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
