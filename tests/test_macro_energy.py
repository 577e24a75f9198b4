# ----------------------------------------------------------------------------
# test_macro_energy.py: read energy by pattern on synthetic supply currents
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

import macro_check
import macro_energy
import pattern

VDD = 1.8
STEP = 0.02e-9
CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = pathlib.Path(__file__).resolve().parent.parent


def synthetic(sequence, current_a=1e-3, stuck_bit=None):
    """An ideal macro: Q takes each read's word 1.5 ns after the rise, and
    the supply current of a cycle is current_a(cycle, access)."""
    stop = pattern.rise_time(len(sequence)) * 1e-9
    time = np.arange(0, stop + STEP / 2, STEP)
    clock = np.zeros_like(time)
    current = np.zeros_like(time)
    outputs = np.zeros((pattern.BITS, len(time)))
    for cycle, access in enumerate(sequence):
        rise = pattern.rise_time(cycle) * 1e-9
        clock[(time >= rise) & (time < rise + pattern.CYCLE_NS / 2 * 1e-9)] = VDD
        amps = current_a(cycle, access) if callable(current_a) else current_a
        current[(time >= rise) & (time < rise + pattern.CYCLE_NS * 1e-9)] = -amps
        after = time >= rise + 1.5e-9
        for bit in range(pattern.BITS):
            level = 0 if bit == stuck_bit else access.data >> bit & 1
            outputs[bit, after] = level * VDD
    data = {"time": time, "v(clk)": clock, "i(vmacro)": current}
    for bit in range(pattern.BITS):
        data[f"v(q{bit})"] = outputs[bit]
    return data


def by_word(amps):
    return lambda cycle, access: amps[access.data]


def write_file(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[n] for n in names]), fmt="%.9e")


def figures(data, sequence=None):
    sequence = sequence or macro_energy.reads()
    return macro_energy.pattern_energies(sequence, macro_energy.read_energies(data, sequence, VDD))


# ----------------------------------------------------------------------------
# Sequence and preset
# ----------------------------------------------------------------------------

def test_counted_reads_flip_every_output():
    sequence = macro_energy.reads()
    counted = macro_energy.counted(sequence)
    assert 8 <= len(sequence) <= 10
    assert 0 not in counted
    for index in counted:
        assert sequence[index].data ^ sequence[index - 1].data == pattern.MASK
    values = [sequence[index].data for index in counted]
    for value in (0x0000, 0xFFFF, 0x5555, 0xAAAA):
        assert values.count(value) >= 2


def test_preset_holds_the_measured_words_and_fills_the_rest():
    words = macro_energy.preset()
    assert len(words) == pattern.WORDS
    assert [words[w] for w in range(4)] == [0x0000, 0xFFFF, 0x5555, 0xAAAA]
    assert all(not access.write for access in macro_energy.reads())


def test_deck_presets_column_15_by_its_extracted_names():
    text = (ROOT / "benches" / "macro_energy.sp").read_text()
    assert ".ic v(xdut.xcol15.xcell1_q)={vdd} v(xdut.xcol15.xcell1_qb)=0" in text
    assert ".ic v(xdut.xcol0.xcell0.q)=0 v(xdut.xcol0.xcell0.qb)={vdd}" in text
    assert "xdut.xcol15.xcell0.q" not in text
    assert ".tran 10p 110.0n 0 500p" in text


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_constant_current_gives_known_energy():
    # 1 mA at 1.8 V over a 10 ns cycle is 18 pJ
    result = figures(synthetic(macro_energy.reads(), current_a=1e-3))
    for name in ("zeros", "ones", "checkerboard"):
        assert result[name] == pytest.approx(18.0, rel=0.005)


def test_each_pattern_takes_its_own_cycles():
    amps = {0x0000: 1e-3, 0xFFFF: 2e-3, 0x5555: 0.5e-3, 0xAAAA: 1.5e-3}
    result = figures(synthetic(macro_energy.reads(), by_word(amps)))
    assert result["zeros"] == pytest.approx(18.0, rel=0.005)
    assert result["ones"] == pytest.approx(36.0, rel=0.005)
    # mean of 9 and 27 pJ
    assert result["checkerboard"] == pytest.approx(18.0, rel=0.005)


def test_uncounted_reads_are_left_out():
    sequence = macro_energy.reads()
    counted = set(macro_energy.counted(sequence))
    result = figures(synthetic(sequence, lambda cycle, access: 1e-3 if cycle in counted else 50e-3))
    assert max(result.values()) == pytest.approx(18.0, rel=0.005)


def test_worst_in_either_order():
    low, high = 1e-3, 3e-3
    for heavy in (0x0000, 0xFFFF, 0x5555):
        amps = {value: low for value in (0x0000, 0xFFFF, 0x5555, 0xAAAA)}
        amps[heavy] = high
        name, energy = macro_energy.worst(figures(synthetic(macro_energy.reads(), by_word(amps))))
        assert name == macro_energy.PATTERNS[heavy]
        expected = 36.0 if heavy == 0x5555 else 54.0
        assert energy == pytest.approx(expected, rel=0.005)
    assert macro_energy.worst({"zeros": 5.0, "ones": 7.0}) == ("ones", 7.0)
    assert macro_energy.worst({"zeros": 7.0, "ones": 5.0}) == ("zeros", 7.0)


def test_report_prints_all_figures_and_bits(tmp_path):
    amps = {0x0000: 1e-3, 0xFFFF: 2e-3, 0x5555: 1e-3, 0xAAAA: 1e-3}
    path = tmp_path / "macro_energy.dat"
    write_file(path, synthetic(macro_energy.reads(), by_word(amps)))
    lines = macro_energy.report(macro_check.read_wrdata(str(path)), VDD)
    printed = dict(line.split(" = ") for line in lines)
    assert list(printed) == ["energy_zeros_pj", "energy_ones_pj", "energy_checkerboard_pj",
                             "energy_worst_pj", "correct_bits"]
    expected = {"energy_zeros_pj": 18.0, "energy_ones_pj": 36.0, "energy_checkerboard_pj": 18.0,
                "energy_worst_pj": 36.0}
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=0.005)
    assert printed["correct_bits"] == "160"


def test_stuck_output_loses_its_bits():
    lines = macro_energy.report(synthetic(macro_energy.reads(), stuck_bit=3), VDD)
    # bit 3 is 1 in 0xFFFF and 0xAAAA: 3 + 3 of the 10 reads
    assert lines[-1] == "correct_bits = 154"


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_current_of_the_wrong_sign_fails():
    with pytest.raises(macro_check.CheckError, match="draws"):
        figures(synthetic(macro_energy.reads(), current_a=-1e-3))


def test_missing_pattern_fails():
    sequence = macro_energy.reads()[:5]
    with pytest.raises(macro_check.CheckError, match="no counted read"):
        figures(synthetic(sequence), sequence)


def test_unknown_word_fails():
    sequence = macro_energy.reads() + [pattern.Access(False, 5, 0x1234), pattern.Access(False, 6, 0x1234 ^ 0xFFFF)]
    with pytest.raises(macro_check.CheckError, match="no measured pattern"):
        figures(synthetic(sequence), sequence)


def test_short_run_fails():
    data = synthetic(macro_energy.reads())
    keep = data["time"] < pattern.rise_time(9) * 1e-9
    with pytest.raises(macro_check.CheckError, match="before cycle"):
        figures({name: wave[keep] for name, wave in data.items()})


def test_missing_supply_current_fails():
    data = synthetic(macro_energy.reads())
    del data["i(vmacro)"]
    with pytest.raises(macro_check.CheckError, match="i\\(vmacro\\)"):
        figures(data)


def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_check.CheckError, match="no data file"):
        macro_energy.main([str(tmp_path / "none.dat"), "--vdd", "1.8"])


def test_garbled_file_fails():
    with pytest.raises(macro_check.CheckError, match="not a number"):
        macro_energy.main([str(CASES / "macro_energy_garbled.dat"), "--vdd", "1.8"])


def test_missing_supply_voltage_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(macro_check.CheckError, match="supply voltage"):
        macro_energy.main([str(tmp_path / "none.dat")])
