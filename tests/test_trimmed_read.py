# ----------------------------------------------------------------------------
# test_trimmed_read.py: trim search and header rewrite
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import macro_deck  # noqa: E402
import trimmed_read  # noqa: E402


@pytest.mark.parametrize("first", range(0, 9))
def test_search_takes_the_first_passing_code(first):
    table = [code >= first for code in range(8)]
    assert trimmed_read.first_passing_code(table) == first
    assert trimmed_read.non_monotonic(table) == 0


def test_search_counts_a_fail_above_a_pass():
    table = [False, False, True, False, True, True, True, True]
    assert trimmed_read.first_passing_code(table) == 2
    assert trimmed_read.non_monotonic(table) == 1


def test_probe_reads_both_words_at_every_code_in_order():
    sequence = trimmed_read.probe_sequence()
    assert len(sequence) == 16
    assert [access.trim for access in sequence] == [code for code in range(8) for _ in (0, 1)]
    assert [access.address for access in sequence[:2]] == [0, 1]
    assert not any(access.write for access in sequence)
    assert sequence[0].data ^ sequence[1].data == 0xFFFF


def test_probe_deck_steps_each_trim_bit():
    text = macro_deck.deck("probe", trimmed_read.probe_sequence(), 0, [], "probe.dat")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vtrim")}
    # Inputs of cycle k change at 10 + 10 k - 5 + 1 ns: bit 0 rises for
    # cycle 2 (26 ns) and falls for cycle 4 (46 ns), bit 2 rises for cycle 8.
    assert "26.000n 0 26.100n {vdd} 46.000n {vdd} 46.100n 0" in lines["vtrim0"]
    assert lines["vtrim2"].endswith("86.000n 0 86.100n {vdd})")
    assert "26.000n" not in lines["vtrim2"]


def test_header_keeps_seed_and_changes_supply_and_temperature(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(".param MC_MM_SWITCH=1\n.option seed=7 num_threads=1\n.temp -40\n.param vdd=1.98\n")
    target = trimmed_read.header_at(source, 1.62, 27, tmp_path / "trim.spice")
    text = pathlib.Path(target).read_text()
    assert ".temp 27" in text and ".param vdd=1.62" in text
    assert ".option seed=7" in text and "MC_MM_SWITCH=1" in text
    assert "-40" not in text and "1.98" not in text


def test_header_without_temperature_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(".param vdd=1.8\n")
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.header_at(source, 1.62, 27, tmp_path / "trim.spice")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.environment("SIGNOFF_DIR")
