# ----------------------------------------------------------------------------
# test_command_bench.py: environment and ngspice runs of command benches
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import command_bench  # noqa: E402
import model  # noqa: E402
import trimmed_read  # noqa: E402


def test_both_benches_share_the_runner():
    assert model.simulate is command_bench.simulate is trimmed_read.simulate
    assert model.BenchError is command_bench.BenchError is trimmed_read.BenchError


def test_a_deck_runs_and_returns_its_log(tmp_path):
    deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"
    log = command_bench.simulate("divider", deck, tmp_path)
    assert "half = 1.5" in log
    assert (tmp_path / "divider.log").exists()


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(command_bench.BenchError):
        command_bench.simulate("broken", "* broken\nr1 a 0\n.op\n.end\n", tmp_path)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(command_bench.BenchError):
        command_bench.environment("SIGNOFF_HEADER")
