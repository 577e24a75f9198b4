# ----------------------------------------------------------------------------
# test_trimmed_read.py: trim search and header rewrite
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import trimmed_read  # noqa: E402


@pytest.mark.parametrize("threshold", range(0, 9))
def test_bisection_finds_the_first_passing_code(threshold):
    tried = []

    def test(code):
        tried.append(code)
        return code >= threshold

    assert trimmed_read.first_passing_code(test) == threshold
    assert len(tried) <= 4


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
