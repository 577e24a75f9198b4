# ----------------------------------------------------------------------------
# test_snm_butterfly.py: largest-square noise margin
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import snm_butterfly

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "snm_butterfly.py"
SUPPLY = 1.8


def step_curves(forward_trip, reverse_trip, points=1801):
    """Ideal inverters: QB steps at forward_trip of Q, Q at reverse_trip of QB."""
    forced = np.linspace(0.0, SUPPLY, points)
    qb_response = np.where(forced < forward_trip, SUPPLY, 0.0)
    q_response = np.where(forced < reverse_trip, SUPPLY, 0.0)
    return forced, qb_response, forced, q_response


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


# Known answers

def test_ideal_inverters_give_half_the_supply():
    q_low, q_high = snm_butterfly.lobes(*step_curves(0.9, 0.9))
    assert q_low == pytest.approx(0.9, abs=0.003)
    assert q_high == pytest.approx(0.9, abs=0.003)


def test_unequal_trips_in_both_orders():
    q_low, q_high = snm_butterfly.lobes(*step_curves(0.6, 0.9))
    assert q_low == pytest.approx(0.6, abs=0.003)
    assert q_high == pytest.approx(0.9, abs=0.003)

    q_low, q_high = snm_butterfly.lobes(*step_curves(0.9, 0.6))
    assert q_low == pytest.approx(0.9, abs=0.003)
    assert q_high == pytest.approx(0.6, abs=0.003)


def test_closed_lobe_is_negative():
    forced = np.linspace(0.0, SUPPLY, 1801)
    flat_low = np.full_like(forced, 0.5)
    q_response = np.where(forced < 0.9, SUPPLY, 0.0)
    q_low, q_high = snm_butterfly.lobes(forced, flat_low, forced, q_response)
    assert q_low < 0.0
    assert q_high > 0.3


# Files as the deck writes them

def test_script_prints_the_smaller_lobe():
    result = run_script(CASES / "snm_step")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["snm_q0_mv"] == pytest.approx(600, abs=15)
    assert values["snm_q1_mv"] == pytest.approx(900, abs=15)
    assert values["snm_mv"] == pytest.approx(600, abs=15)


def test_missing_files_fail(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_file_fails():
    result = run_script(CASES / "snm_garbled")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_mismatched_lengths_raise():
    forced, qb_response, back, q_response = step_curves(0.9, 0.9)
    with pytest.raises(ValueError):
        snm_butterfly.lobes(forced, qb_response[:-1], back, q_response)


def test_falling_sweep_raises():
    forced, qb_response, back, q_response = step_curves(0.9, 0.9)
    with pytest.raises(ValueError):
        snm_butterfly.lobes(forced[::-1], qb_response, back, q_response)
