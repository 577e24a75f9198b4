# ----------------------------------------------------------------------------
# test_trimmed_read.py: trim search, controller replay and header rewrite
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import macro_deck  # noqa: E402
import trimmed_read  # noqa: E402

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "trimmed_read"


def mask_table(mask):
    return [bool(mask >> code & 1) for code in range(8)]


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


# ----------------------------------------------------------------------------
# Table rule
# ----------------------------------------------------------------------------

def test_pass_mask_puts_code_zero_in_bit_zero():
    assert trimmed_read.pass_mask([True] + [False] * 7) == 1
    assert trimmed_read.pass_mask([False] * 7 + [True]) == 128
    assert trimmed_read.pass_mask([False, False, True, False, True, True, True, True]) == 0b11110100


@pytest.mark.parametrize("mask, expected", [
    (0b11111111, (1, False)),
    (0b11111000, (4, False)),
    (0b11000000, (7, False)),
    (0b10000000, (7, True)),
    (0b00000000, (7, True)),
    (0b11110100, (3, False)),
])
def test_table_rule_adds_one_guard_step(mask, expected):
    assert trimmed_read.table_rule(mask_table(mask)) == expected


# ----------------------------------------------------------------------------
# Controller replay in Icarus
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return trimmed_read.compile_replay(tmp_path_factory.mktemp("replay"), REPO)


# The last three cases fail above the first pass, and the guard code fails
# in the second of them.
@pytest.mark.parametrize("mask, trim, reject", [
    (0b11111111, 1, False),
    (0b11111000, 4, False),
    (0b11000000, 7, False),
    (0b10000000, 7, True),
    (0b00000000, 7, True),
    (0b11110100, 3, False),
    (0b00000100, 3, False),
    (0b01111111, 1, False),
])
def test_controller_stops_at_the_first_passing_code(image, mask, trim, reject):
    chosen = trimmed_read.replay(image, mask, image.parent)
    assert chosen == (trim, reject)
    assert chosen == trimmed_read.table_rule(mask_table(mask))


def test_replay_with_garbled_mask_fails(image):
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.replay(image, "12x", image.parent)
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.replay(image, 256, image.parent)


def test_replay_without_image_fails(tmp_path):
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.replay(tmp_path / "missing.vvp", 255, tmp_path)


def test_replay_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(trimmed_read.BenchError, match="iverilog not found"):
        trimmed_read.compile_replay(tmp_path, REPO)
    with pytest.raises(trimmed_read.BenchError, match="vvp not found"):
        trimmed_read.replay(tmp_path / "replay.vvp", 255, tmp_path)


def test_compile_without_testbench_fails(tmp_path):
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.compile_replay(tmp_path, tmp_path)


# ----------------------------------------------------------------------------
# Replay output
# ----------------------------------------------------------------------------

def test_replay_output_gives_trim_and_reject():
    assert trimmed_read.read_replay((CASES / "replay_ok.log").read_text()) == (3, False)
    assert trimmed_read.read_replay((CASES / "replay_reordered.log").read_text()) == (7, True)


@pytest.mark.parametrize("name", [
    "replay_empty.log",
    "replay_missing.log",
    "replay_duplicated.log",
    "replay_garbled.log",
    "replay_not_done.log",
    "replay_out_of_range.log",
])
def test_bad_replay_output_fails(name):
    with pytest.raises(trimmed_read.BenchError):
        trimmed_read.read_replay((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Bench up to the final run
# ----------------------------------------------------------------------------

def run_to_final_deck(tmp_path, monkeypatch, capsys, mask):
    """Figures printed before the final run, and the final deck's TRIM sources.

    The probe is replaced by the table of the mask and the final run stops
    at its deck, so no ngspice run is made.
    """
    header = tmp_path / "corner.spice"
    header.write_text(".temp -40\n.param vdd=1.98\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("SIGNOFF_TRIM_VDD", "1.62")
    monkeypatch.setenv("SIGNOFF_TRIM_TEMP", "27")
    monkeypatch.setattr(trimmed_read, "ROOT", REPO)
    monkeypatch.setattr(trimmed_read, "probe", lambda *args: mask_table(mask))
    decks = {}

    def stop(name, text, workdir):
        decks[name] = text
        raise trimmed_read.BenchError("stopped before ngspice")

    monkeypatch.setattr(trimmed_read, "simulate", stop)
    with pytest.raises(trimmed_read.BenchError, match="stopped before ngspice"):
        trimmed_read.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    sources = [line.split()[3] for line in decks["final"].splitlines() if line.startswith("vtrim")]
    return figures, sources


def test_bench_prints_the_controller_choice(tmp_path, monkeypatch, capsys):
    figures, sources = run_to_final_deck(tmp_path, monkeypatch, capsys, 0b11110100)
    assert figures == {"probe_pass_mask": "244", "probe_non_monotonic": "1", "first_code": "2",
                       "trim_code": "3", "rejected": "0", "search_agrees": "1"}
    assert sources == ["{vdd}", "{vdd}", "0"]


def test_rejected_die_runs_the_pattern_at_code_seven(tmp_path, monkeypatch, capsys):
    figures, sources = run_to_final_deck(tmp_path, monkeypatch, capsys, 0b10000000)
    assert (figures["first_code"], figures["trim_code"], figures["rejected"]) == ("7", "7", "1")
    assert figures["search_agrees"] == "1"
    assert sources == ["{vdd}", "{vdd}", "{vdd}"]


def test_bench_reports_a_controller_that_disagrees(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trimmed_read, "replay", lambda image, mask, workdir: (2, False))
    figures, sources = run_to_final_deck(tmp_path, monkeypatch, capsys, 0b11110100)
    assert (figures["first_code"], figures["trim_code"], figures["search_agrees"]) == ("2", "2", "0")
    assert sources == ["0", "{vdd}", "0"]
