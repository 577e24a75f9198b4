# ----------------------------------------------------------------------------
# test_macro_check.py: pattern checker on synthetic macro waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import macro_check
import pattern

VDD = 1.8
STEP = 0.02e-9
TAIL_A = 2e-4


def synthetic(sequence, access_ns=1.5, stuck_bit=None, current_a=1e-4, lost_word=None,
              cycle_ns=pattern.CYCLE_NS):
    """Waveforms of an ideal macro: Q moves access_ns after each read's rise."""
    stop = pattern.rise_time(len(sequence), cycle_ns) * 1e-9
    time = np.arange(0, stop + STEP, STEP)
    clock = np.zeros_like(time)
    outputs = np.zeros((pattern.BITS, len(time)))
    word = 0
    for cycle, access in enumerate(sequence):
        rise = pattern.rise_time(cycle, cycle_ns) * 1e-9
        clock[(time >= rise) & (time < rise + cycle_ns / 2 * 1e-9)] = VDD
        if access.write:
            continue
        value = access.data if access.address != lost_word else 0
        after = time >= rise + access_ns * 1e-9
        for bit in range(pattern.BITS):
            level = value >> bit & 1
            if bit == stuck_bit:
                level = 0
            outputs[bit, after] = level * VDD
        word = value
    data = {"time": time, "v(clk)": clock, "i(vmacro)": -current_a * np.ones_like(time)}
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"] = outputs[bit]
    return data


def write_file(path, data):
    names = list(data)
    table = np.column_stack([data[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_ideal_macro_scores_all_bits_and_its_delay():
    sequence = pattern.march()
    figures = macro_check.score(synthetic(sequence, access_ns=1.5), sequence, VDD)
    assert figures["bits"] == 512
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.03)


def test_energy_is_power_times_cycle():
    sequence = pattern.march()
    figures = macro_check.score(synthetic(sequence, current_a=1e-4), sequence, VDD)
    # 100 uA at 1.8 V over 10 ns is 1.8 pJ
    assert figures["energy_pj"] == pytest.approx(1.8, rel=0.01)


def test_stuck_output_fails_and_shows_a_missing_edge():
    sequence = pattern.march()
    figures = macro_check.score(synthetic(sequence, stuck_bit=5), sequence, VDD)
    # bit 5 is 1 in half of the 32 reads
    assert figures["bits"] == 512 - 16
    assert figures["access_ns"] > 8


def test_worst_access_is_the_slowest_in_either_order():
    sequence = pattern.march()
    slow_first = synthetic(sequence, access_ns=1.0)
    later = synthetic(sequence, access_ns=2.5)
    half = pattern.rise_time(40) * 1e-9
    for mix in ((slow_first, later), (later, slow_first)):
        data = {k: np.where(mix[0]["time"] < half, mix[0][k], mix[1][k]) for k in mix[0]}
        figures = macro_check.score(data, sequence, VDD)
        assert figures["access_ns"] == pytest.approx(2.5, abs=0.03)


def test_aliased_word_fails_the_address_pass():
    sequence = pattern.address_pass()
    good = macro_check.score(synthetic(sequence), sequence, VDD)
    assert good["bits"] == 256
    bad = macro_check.score(synthetic(sequence, lost_word=8), sequence, VDD)
    assert bad["bits"] < 256


def test_unique_words_are_distinct():
    values = [pattern.unique_word(w) for w in range(pattern.WORDS)]
    assert len(set(values)) == pattern.WORDS


def test_every_read_after_the_first_flips_all_outputs():
    reads = [a for a in pattern.march() if not a.write]
    for before, after in zip(reads, reads[1:]):
        assert before.data ^ after.data == pattern.MASK


def test_file_round_trip_and_report(tmp_path):
    sequence = pattern.march()
    path = tmp_path / "run.dat"
    write_file(path, timed_run(sequence))
    lines = macro_check.report(macro_check.read_wrdata(str(path)), ["march"], VDD)
    assert "correct_bits = 512" in lines and "cut_ps = 100.0" in lines


def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_check.CheckError):
        macro_check.read_wrdata(str(tmp_path / "absent.dat"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 zz\n")
    with pytest.raises(macro_check.CheckError):
        macro_check.read_wrdata(str(path))


def test_short_run_fails():
    sequence = pattern.march()
    data = synthetic(sequence[:10])
    with pytest.raises(macro_check.CheckError):
        macro_check.score(data, sequence, VDD)


def test_missing_vector_fails():
    sequence = pattern.march()
    data = synthetic(sequence)
    del data["v(q3)"]
    with pytest.raises(macro_check.CheckError):
        macro_check.score(data, sequence, VDD)


def with_bit_lines(sequence, data, split_v=0.1, se_at_ns=1.2, wrong_column=None, weak=None):
    """Bit lines that part by split_v at SE, toward the read data."""
    time = data["time"]
    sense = np.zeros_like(time)
    tail = np.zeros_like(time)
    for bit in range(pattern.BITS):
        data[f"v(xdut.bl{bit})"] = np.full_like(time, VDD)
        data[f"v(xdut.blb{bit})"] = np.full_like(time, VDD)
    for cycle, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(cycle) * 1e-9
        start, fire = rise + 0.5e-9, rise + se_at_ns * 1e-9
        sense[(time >= fire) & (time < rise + 5e-9)] = VDD
        tail[(time >= fire) & (time < rise + 5e-9)] = TAIL_A
        ramp = np.clip((time - start) / (fire - start), 0, None)
        window = (time >= rise) & (time < rise + 5e-9)
        for bit in range(pattern.BITS):
            size = split_v * (0.5 if bit == weak else 1.0)
            one = access.data >> bit & 1
            if bit == wrong_column:
                one = 1 - one
            low = f"v(xdut.blb{bit})" if one else f"v(xdut.bl{bit})"
            data[low][window] = VDD - size * ramp[window]
    data["v(xdut.se)"] = sense
    data["i(vonset)"] = tail
    return data


def test_split_is_the_known_drop():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1)
    # The tail current steps between two samples, so its 1% point lies 0.99
    # of a sample before the step, while the lines part at 100 mV per 0.7 ns
    expected = 100 * (0.7e-9 - 0.99 * STEP) / 0.7e-9
    split, where = macro_check.split_at_sense(data, sequence, VDD)
    assert split == pytest.approx(expected, abs=0.5)
    assert where in range(pattern.BITS)


def test_split_is_taken_where_the_tail_starts_to_conduct():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1)
    time = data["time"]
    tail = np.zeros_like(time)
    for cycle, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(cycle) * 1e-9
        # The tail current rises as the square of the time after 1.0 ns to
        # its peak at 1.4 ns; 1% of the peak comes 0.04 ns in, where the
        # lines have parted by 100 * (1.04 - 0.5) / 0.7 mV
        window = (time >= rise) & (time < rise + 5e-9)
        growth = np.clip((time - rise - 1.0e-9) / 0.4e-9, 0, 1) ** 2
        tail[window] = TAIL_A * growth[window]
    data["i(vonset)"] = tail
    split, _ = macro_check.split_at_sense(data, sequence, VDD)
    assert split == pytest.approx(100 * 0.54 / 0.7, abs=1)


def test_split_takes_the_weakest_column_in_either_place():
    sequence = pattern.march()
    for weak in (3, 12):
        data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1, weak=weak)
        split, where = macro_check.split_at_sense(data, sequence, VDD)
        assert split == pytest.approx(50, abs=2)
        assert where == weak


def test_split_against_the_data_is_negative():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1, wrong_column=7)
    split, where = macro_check.split_at_sense(data, sequence, VDD)
    assert split == pytest.approx(-100, abs=2)
    assert where == 7


def test_split_at_named_inputs():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1)
    # Column 5's inputs carry a quarter of its bit-line split
    data["v(in5)"] = VDD - 0.25 * (VDD - data["v(xdut.bl5)"])
    data["v(in5b)"] = VDD - 0.25 * (VDD - data["v(xdut.blb5)"])
    split, where = macro_check.split_at_sense(data, sequence, VDD, inputs={5: ("v(in5)", "v(in5b)")})
    assert where == 5
    assert split == pytest.approx(25, abs=1)
    ratio = macro_check.input_split_ratio(data, sequence, VDD, 5, ("v(in5)", "v(in5b)"))
    assert ratio == pytest.approx(0.25, abs=0.01)
    swapped = macro_check.input_split_ratio(data, sequence, VDD, 5, ("v(in5b)", "v(in5)"))
    assert swapped == pytest.approx(-0.25, abs=0.01)


def test_read_without_tail_current_fails():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence))
    data["i(vonset)"] = np.zeros_like(data["time"])
    with pytest.raises(macro_check.CheckError):
        macro_check.split_at_sense(data, sequence, VDD)
    del data["i(vonset)"]
    with pytest.raises(macro_check.CheckError):
        macro_check.split_at_sense(data, sequence, VDD)


def test_one_sense_pulse_a_read_is_counted():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence))
    figures = macro_check.score(data, sequence, VDD)
    assert figures["se_read_min"] == 1 and figures["se_read_max"] == 1
    assert figures["se_write"] == 0


def long_clock_run(refire_in_read=None):
    """The long-clock sequence with SE high from 1.2 ns to the CLK fall."""
    sequence = pattern.long_clock()
    cycle_ns = pattern.LONG_CYCLE_NS
    data = synthetic(sequence, cycle_ns=cycle_ns)
    time = data["time"]
    sense = np.zeros_like(time)
    reads = 0
    for cycle, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(cycle, cycle_ns) * 1e-9
        sense[(time >= rise + 1.2e-9) & (time < rise + cycle_ns / 2 * 1e-9)] = VDD
        if reads == refire_in_read:
            sense[(time >= rise + 20e-9) & (time < rise + 21e-9)] = 0
        reads += 1
    data["v(xdut.se)"] = sense
    return sequence, data


def test_long_clock_scores_its_reads_once():
    sequence, data = long_clock_run()
    figures = macro_check.score(data, sequence, VDD, cycle_ns=pattern.LONG_CYCLE_NS)
    assert figures["bits"] == 3 * pattern.BITS
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["se_read_min"] == 1 and figures["se_read_max"] == 1
    assert figures["se_write"] == 0


def test_long_clock_counts_a_second_sense_pulse():
    sequence, data = long_clock_run(refire_in_read=1)
    figures = macro_check.score(data, sequence, VDD, cycle_ns=pattern.LONG_CYCLE_NS)
    assert figures["se_read_min"] == 1 and figures["se_read_max"] == 2


def test_long_clock_report_and_mixed_periods(tmp_path):
    sequence = pattern.long_clock()
    data = timed_run(sequence, cycle_ns=pattern.LONG_CYCLE_NS)
    lines = macro_check.report(data, ["long_clock"], VDD)
    assert "long_clock_bits = 48" in lines and "long_clock_se_read_max = 1" in lines
    assert "long_clock_wl_pulse_errors = 0" in lines and "long_clock_pcb_overlap_ps = 0.0" in lines
    with pytest.raises(macro_check.CheckError):
        macro_check.report(data, ["march", "long_clock"], VDD)



# ----------------------------------------------------------------------------
# Word lines, precharge, kick and cut
# ----------------------------------------------------------------------------

EDGE = 0.1e-9


def trapezoid(time, pulses, low=0.0, high=VDD):
    """low to high and back with 100 ps ramps; pulses are (rise start, fall start), s."""
    times, volts = [time[0]], [low]
    for up, down in sorted(pulses):
        times += [up, up + EDGE, down, down + EDGE]
        volts += [low, high, high, low]
    times.append(time[-1])
    volts.append(low)
    return np.interp(time, times, volts)


def timed_run(sequence, change=None, cycle_ns=pattern.CYCLE_NS):
    """Ideal macro with rows, PCB, DWL, SE and column 0's bit lines.

    In a read DWL starts up 0.8 ns after CLK, the row 1.0 ns, SE 1.4 ns, and
    the row starts down 100 ps after SE; PCB starts down 5.6 ns after CLK.
    change maps a cycle to replaced times (ns after CLK) or extra pulses.
    """
    change = change or {}
    data = synthetic(sequence, cycle_ns=cycle_ns)
    time = data["time"]
    rows = [[] for _ in range(pattern.WORDS)]
    dummy, sense, precharge, true_dips, false_dips = [], [], [], [], []
    for cycle, access in enumerate(sequence):
        rise = pattern.rise_time(cycle, cycle_ns) * 1e-9
        at = {"pcb_up": 0.2, "pcb_down": 5.6, "dwl": 0.8, "row_up": 1.0, "se": 1.4,
              "row_down": 1.5 if not access.write else 5.2, "kick_mv": 0.0}
        at.update(change.get(cycle, {}))
        precharge.append((rise + at["pcb_up"] * 1e-9, rise + at["pcb_down"] * 1e-9))
        for row, up, down in at.get("extra_rows", []):
            rows[row].append((rise + up * 1e-9, rise + down * 1e-9))
        if access.idle:
            continue
        dummy.append((rise + at["dwl"] * 1e-9, rise + 5.2e-9))
        if not at.get("no_row"):
            rows[access.address].append((rise + at["row_up"] * 1e-9, rise + at["row_down"] * 1e-9))
        if access.write:
            continue
        sense.append((rise + at["se"] * 1e-9, rise + 5.2e-9))
        low, high = (false_dips, true_dips) if access.data & 1 else (true_dips, false_dips)
        low.append((rise + 1.0e-9, rise + at["pcb_down"] * 1e-9, 0.4))
        if at["kick_mv"]:
            high.append((rise + at["se"] * 1e-9, rise + at["pcb_down"] * 1e-9, at["kick_mv"] / 1e3))
        for extra in at.get("late_dips", []):
            high.append((rise + extra[0] * 1e-9, rise + extra[1] * 1e-9, extra[2]))
    for row in range(pattern.WORDS):
        data[f"v(xdut.wl{row})"] = trapezoid(time, rows[row])
    data["v(xdut.dwl)"] = trapezoid(time, dummy)
    data["v(xdut.se)"] = trapezoid(time, sense)
    data["v(xdut.pcb)"] = trapezoid(time, precharge)
    for name, dips in (("v(xdut.bl0)", true_dips), ("v(xdut.blb0)", false_dips)):
        wave = np.full_like(time, VDD)
        for start, stop, depth in dips:
            wave -= trapezoid(time, [(start, stop)], high=depth)
        data[name] = wave
    return data


def first_reads(sequence, count):
    return [cycle for cycle, access in enumerate(sequence) if not access.write][:count]


def test_one_row_a_cycle_and_no_overlap():
    sequence = pattern.march()
    data = timed_run(sequence)
    assert macro_check.word_line_pulses(data, sequence, VDD) == 0
    assert macro_check.precharge_overlap(data, sequence, VDD) == 0.0


def test_row_rising_twice_or_not_at_all_is_counted():
    sequence = pattern.march()
    read = first_reads(sequence, 1)[0]
    # a second row after CLK falls in one read, and no row in one write
    change = {read: {"extra_rows": [(5, 6.0, 6.5)]}, 3: {"no_row": True}}
    assert macro_check.word_line_pulses(timed_run(sequence, change), sequence, VDD) == 2


def test_row_in_an_idle_cycle_is_counted():
    sequence = pattern.trim_sweep()
    idle = next(cycle for cycle, access in enumerate(sequence) if access.idle)
    assert macro_check.word_line_pulses(timed_run(sequence), sequence, VDD) == 0
    data = timed_run(sequence, {idle: {"extra_rows": [(0, 1.0, 1.5)]}})
    assert macro_check.word_line_pulses(data, sequence, VDD) == 1


def test_precharge_overlap_is_the_known_time():
    sequence = pattern.march()
    read = first_reads(sequence, 1)[0]
    # the row is above a tenth until 90 ps into its fall, PCB below half 50 ps
    # into its own: a fall that starts 60 ps after PCB's overlaps by 100 ps
    data = timed_run(sequence, {read: {"row_down": 5.66}})
    assert macro_check.precharge_overlap(data, sequence, VDD) == pytest.approx(100, abs=1)


def test_precharge_overlap_takes_the_worst_in_either_order():
    sequence = pattern.march()
    first, second = first_reads(sequence, 2)
    for short, long in ((first, second), (second, first)):
        change = {short: {"row_down": 5.66}, long: {"row_down": 5.86}}
        data = timed_run(sequence, change)
        assert macro_check.precharge_overlap(data, sequence, VDD) == pytest.approx(300, abs=1)


def test_row_opening_before_precharge_ends_overlaps():
    sequence = pattern.march()
    # PCB starts up 0.2 ns after CLK and is below half until 250 ps; a row
    # above a tenth from 110 ps overlaps it by 140 ps
    data = timed_run(sequence, {4: {"row_up": 0.1}})
    assert macro_check.precharge_overlap(data, sequence, VDD) == pytest.approx(140, abs=1)


def test_kick_is_the_high_line_move():
    sequence = pattern.march()
    read = first_reads(sequence, 1)[0]
    data = timed_run(sequence, {read: {"kick_mv": 80}})
    # the low line falls 400 mV in every read and must not count
    assert macro_check.kick(data, sequence, VDD) == pytest.approx(80, abs=0.5)


def test_kick_takes_the_worst_in_either_order():
    sequence = pattern.march()
    first, second = first_reads(sequence, 2)
    for small, large in ((first, second), (second, first)):
        data = timed_run(sequence, {small: {"kick_mv": 40}, large: {"kick_mv": 150}})
        assert macro_check.kick(data, sequence, VDD) == pytest.approx(150, abs=0.5)


def test_kick_ends_at_precharge():
    sequence = pattern.march()
    read = first_reads(sequence, 1)[0]
    data = timed_run(sequence, {read: {"late_dips": [(5.8, 6.5, 0.3)]}})
    assert macro_check.kick(data, sequence, VDD) == pytest.approx(0, abs=0.5)


def test_cut_delay_is_the_known_time():
    sequence = pattern.march()
    # SE and the row have equal ramps, so the 50% points keep the 100 ps
    assert macro_check.cut_delay(timed_run(sequence), sequence, VDD) == pytest.approx(100, abs=1)


def test_cut_delay_takes_the_worst_in_either_order():
    sequence = pattern.march()
    first, second = first_reads(sequence, 2)
    for quick, slow in ((first, second), (second, first)):
        data = timed_run(sequence, {quick: {"row_down": 1.48}, slow: {"row_down": 1.64}})
        assert macro_check.cut_delay(data, sequence, VDD) == pytest.approx(240, abs=1)


def test_row_falling_before_sense_gives_a_negative_cut():
    sequence = pattern.march()
    data = timed_run(sequence, {cycle: {"row_down": 1.35} for cycle in first_reads(sequence, 32)})
    assert macro_check.cut_delay(data, sequence, VDD) == pytest.approx(-50, abs=1)


def test_row_that_stays_open_fails_the_cut():
    sequence = pattern.march()
    read = first_reads(sequence, 1)[0]
    data = timed_run(sequence, {read: {"row_down": 20.0}})
    with pytest.raises(macro_check.CheckError):
        macro_check.cut_delay(data, sequence, VDD)


def test_missing_row_or_precharge_fails():
    sequence = pattern.march()
    for name in ("v(xdut.wl7)", "v(xdut.pcb)"):
        data = timed_run(sequence)
        del data[name]
        with pytest.raises(macro_check.CheckError):
            macro_check.precharge_overlap(data, sequence, VDD)


def test_march_report_prints_the_new_figures():
    sequence = pattern.march()
    lines = macro_check.report(timed_run(sequence), ["march"], VDD)
    assert "march_wl_pulse_errors = 0" in lines and "march_pcb_overlap_ps = 0.0" in lines
    assert "kick_mv = 0.0" in lines and "cut_ps = 100.0" in lines


# ----------------------------------------------------------------------------
# Sense-enable delay history and trim codes
# ----------------------------------------------------------------------------

def trim_run(delay_ps, sequence=None):
    """The trim sequence with SE delay_ps(cycle, code) after DWL."""
    sequence = sequence or pattern.trim_sweep()
    change = {}
    for cycle, access in enumerate(sequence):
        if not access.write and not access.idle:
            change[cycle] = {"se": 0.8 + delay_ps(cycle, access.trim) / 1e3, "row_down": 2.5}
    return sequence, timed_run(sequence, change)


def history_cycles():
    sequence = pattern.trim_history()
    after = {}
    for cycle in range(1, len(sequence)):
        before = sequence[cycle - 1]
        if not sequence[cycle].write and not sequence[cycle].idle:
            after.setdefault("idle" if before.idle else "write" if before.write else "read", cycle)
    return after


def test_history_spread_is_the_known_difference():
    cycles = history_cycles()
    assert set(cycles) == {"write", "read", "idle"}
    extra = {cycles["write"]: 1.5, cycles["idle"]: -1.0}
    sequence, data = trim_run(lambda cycle, code: 300 + extra.get(cycle, 0) + 33 * code)
    lines = macro_check.report(data, ["trim"], VDD)
    assert f"se_after_write_ps = {300 + 99 + 1.5:.2f}" in lines
    assert "history_spread_ps = 2.50" in lines


def test_history_spread_in_either_order():
    cycles = history_cycles()
    for late, early in (("write", "idle"), ("idle", "write")):
        extra = {cycles[late]: 3.0, cycles[early]: -1.0}
        sequence, data = trim_run(lambda cycle, code: 300 + extra.get(cycle, 0))
        assert "history_spread_ps = 4.00" in macro_check.report(data, ["trim"], VDD)


def test_rising_codes_have_no_bad_step():
    sequence, data = trim_run(lambda cycle, code: 200 + 33 * code)
    lines = macro_check.report(data, ["trim"], VDD)
    assert "trim_steps_not_rising = 0" in lines
    assert "trim_least_step_ps = 33.00" in lines
    assert "se_code7_ps = 431.00" in lines


def test_swapped_trim_bus_breaks_three_steps():
    # TRIM0 and TRIM2 swapped: codes 0..7 give the delays of 0 4 2 6 1 5 3 7
    swapped = [0, 4, 2, 6, 1, 5, 3, 7]
    sequence, data = trim_run(lambda cycle, code: 200 + 33 * swapped[code])
    lines = macro_check.report(data, ["trim"], VDD)
    assert "trim_steps_not_rising = 3" in lines
    assert "trim_least_step_ps = -165.00" in lines


def test_equal_delays_count_as_not_rising():
    sequence, data = trim_run(lambda cycle, code: 200 + 33 * min(code, 5))
    assert "trim_steps_not_rising = 2" in macro_check.report(data, ["trim"], VDD)


def test_read_without_sense_fails_the_trim_figures():
    sequence, data = trim_run(lambda cycle, code: 200 + 33 * code)
    data["v(xdut.se)"] = np.zeros_like(data["time"])
    with pytest.raises(macro_check.CheckError):
        macro_check.report(data, ["trim"], VDD)


def test_missing_dummy_row_fails_the_trim_figures():
    sequence, data = trim_run(lambda cycle, code: 200 + 33 * code)
    del data["v(xdut.dwl)"]
    with pytest.raises(macro_check.CheckError):
        macro_check.report(data, ["trim"], VDD)


def test_history_without_idle_cycles_fails():
    sequence = [a for a in pattern.trim_history() if not a.idle]
    with pytest.raises(macro_check.CheckError):
        macro_check.history_delays(sequence, [300.0] * len(sequence))


def test_codes_out_of_order_fail():
    with pytest.raises(macro_check.CheckError):
        macro_check.code_steps([0, 1, 2, 4, 3, 5, 6, 7], [float(k) for k in range(8)])


# ----------------------------------------------------------------------------
# Read after read
# ----------------------------------------------------------------------------

def test_second_read_scores_its_bits():
    sequence = pattern.reread()
    lines = macro_check.report(timed_run(sequence), ["reread"], VDD)
    assert "reread_second_bits = 16" in lines and "reread_bits = 32" in lines


def test_second_read_that_flips_a_bit_loses_it():
    sequence = pattern.reread()
    data = timed_run(sequence)
    # bit 2 of the word flips in the second read
    later = data["time"] >= (pattern.rise_time(2) + 1.5) * 1e-9
    bit = 2
    one = sequence[2].data >> bit & 1
    data[f"v(q{bit})"] = np.where(later, (1 - one) * VDD, data[f"v(q{bit})"])
    assert "reread_second_bits = 15" in macro_check.report(data, ["reread"], VDD)


def test_second_read_without_sense_fails():
    sequence = pattern.reread()
    data = timed_run(sequence)
    data["v(xdut.se)"] = np.where(data["time"] > pattern.rise_time(2) * 1e-9, 0.0, data["v(xdut.se)"])
    with pytest.raises(macro_check.CheckError):
        macro_check.report(data, ["reread"], VDD)
