# ----------------------------------------------------------------------------
# test_macro_check.py: pattern checker on synthetic macro waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import macro_check
import pattern

VDD = 1.8
STEP = 0.02e-9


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
    write_file(path, synthetic(sequence))
    lines = macro_check.report(macro_check.read_wrdata(str(path)), ["march"], VDD)
    assert "correct_bits = 512" in lines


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
    for bit in range(pattern.BITS):
        data[f"v(xdut.bl{bit})"] = np.full_like(time, VDD)
        data[f"v(xdut.blb{bit})"] = np.full_like(time, VDD)
    for cycle, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(cycle) * 1e-9
        start, fire = rise + 0.5e-9, rise + se_at_ns * 1e-9
        sense[(time >= fire) & (time < rise + 5e-9)] = VDD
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
    return data


def test_split_is_the_known_drop():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1)
    assert macro_check.split_at_sense(data, sequence, VDD) == pytest.approx(100, abs=2)


def test_split_takes_the_weakest_column():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1, weak=3)
    assert macro_check.split_at_sense(data, sequence, VDD) == pytest.approx(50, abs=2)


def test_split_against_the_data_is_negative():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence), split_v=0.1, wrong_column=7)
    assert macro_check.split_at_sense(data, sequence, VDD) == pytest.approx(-100, abs=2)


def test_read_without_sense_enable_fails():
    sequence = pattern.march()
    data = with_bit_lines(sequence, synthetic(sequence))
    data["v(xdut.se)"] = np.zeros_like(data["time"])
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
    sequence, data = long_clock_run()
    lines = macro_check.report(data, ["long_clock"], VDD)
    assert "long_clock_bits = 48" in lines and "long_clock_se_read_max = 1" in lines
    with pytest.raises(macro_check.CheckError):
        macro_check.report(data, ["march", "long_clock"], VDD)

