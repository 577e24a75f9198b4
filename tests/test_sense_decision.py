# ----------------------------------------------------------------------------
# test_sense_decision.py: the tail replica and its decision instant
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import sense_decision
from command_bench import BenchError
from spice_netlist import Netlist, NetlistError

SUPPLY = 1.8
ON = 1e-3

SENSE = """
.subckt sense_amp BL BLB SE SAQ SAQB VDD VSS
XMTAIL tail SE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
XMINL0 xl inl tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1.5 nf=1
.ends
"""


def edge(power=3.0, start_ns=1.0, rise_ns=0.3, points=30001):
    """SE ramps from 0 to the supply; the replica carries ON (SE/VDD)^power."""
    time = np.linspace(0, 3e-9, points)
    se = np.clip((time - start_ns * 1e-9) / (rise_ns * 1e-9), 0, 1) * SUPPLY
    return time, se, ON * (se / SUPPLY) ** power, np.full_like(time, ON)


def expected(power, start_ns=1.0, rise_ns=0.3):
    return (start_ns + rise_ns * sense_decision.ONSET ** (1 / power)) * 1e-9


@pytest.mark.parametrize("power", [1.0, 3.0])
def test_instant_known_answer(power):
    time, se, current, reference = edge(power)
    instant = sense_decision.decision_instant(time, se, current, reference, SUPPLY, after=0.5e-9)
    assert instant == pytest.approx(expected(power), abs=0.05e-12)


def test_a_tenth_of_the_current_is_not_the_decision():
    time, se, current, reference = edge(1.0)
    instant = sense_decision.decision_instant(time, se, current, reference, SUPPLY, after=0.5e-9)
    # 1% of a linear current is 3 ps into the 300 ps edge, 10% would be 30 ps
    assert (instant - 1e-9) * 1e12 == pytest.approx(3.0, abs=0.01)


def test_reference_scales_the_level():
    time, se, current, reference = edge(1.0)
    instant = sense_decision.decision_instant(time, se, current, 2 * reference, SUPPLY, after=0.5e-9)
    assert (instant - 1e-9) * 1e12 == pytest.approx(6.0, abs=0.01)


def test_a_glitch_before_se_rises_is_not_the_decision():
    time, se, current, reference = edge(3.0)
    glitch = (time > 0.6e-9) & (time < 0.65e-9)
    current = np.where(glitch, 0.5 * ON, current)
    instant = sense_decision.decision_instant(time, se, current, reference, SUPPLY, after=0.5e-9)
    assert instant == pytest.approx(expected(3.0), abs=0.05e-12)


def test_the_first_se_edge_after_the_start_is_taken():
    time, se, current, reference = edge(3.0)
    late = np.clip((time - 2.5e-9) / 0.3e-9, 0, 1) * SUPPLY
    se2 = np.where(time < 2e-9, se, late)
    current2 = ON * (se2 / SUPPLY) ** 3
    first = sense_decision.decision_instant(time, se2, current2, reference, SUPPLY, after=0.5e-9)
    second = sense_decision.decision_instant(time, se2, current2, reference, SUPPLY, after=2.1e-9)
    assert first == pytest.approx(expected(3.0), abs=0.05e-12)
    assert second == pytest.approx(expected(3.0, start_ns=2.5), abs=0.05e-12)


def test_missing_edges_fail():
    time, se, current, reference = edge(3.0)
    with pytest.raises(BenchError, match="SE does not rise"):
        sense_decision.decision_instant(time, np.zeros_like(se), current, reference, SUPPLY, after=0.5e-9)
    with pytest.raises(BenchError, match="never reaches"):
        sense_decision.decision_instant(time, se, np.zeros_like(current), reference, SUPPLY, after=0.5e-9)
    with pytest.raises(BenchError, match="already carries"):
        sense_decision.decision_instant(time, se, current, reference, SUPPLY, after=1.2e-9)
    with pytest.raises(BenchError, match="ends before"):
        sense_decision.decision_instant(time, se, current, reference, SUPPLY, after=4e-9)


def test_garbled_currents_fail():
    time, se, current, reference = edge(3.0)
    with pytest.raises(BenchError, match="steady positive"):
        sense_decision.decision_instant(time, se, current, -reference, SUPPLY, after=0.5e-9)
    with pytest.raises(BenchError, match="steady positive"):
        sense_decision.decision_instant(time, se, current, reference * (1 + time * 1e9), SUPPLY, after=0.5e-9)
    bad = current.copy()
    bad[100] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        sense_decision.decision_instant(time, se, bad, reference, SUPPLY)
    with pytest.raises(BenchError, match="shape"):
        sense_decision.decision_instant(time, se[:-1], current, reference, SUPPLY)
    with pytest.raises(BenchError, match="does not rise"):
        sense_decision.decision_instant(time[::-1], se, current, reference, SUPPLY)


def test_value_at_the_instant():
    time = np.linspace(0, 1e-9, 11)
    assert sense_decision.value_at(time, time * 1e9, 0.25e-9) == pytest.approx(0.25)
    with pytest.raises(BenchError):
        sense_decision.value_at(time, time, 2e-9)


def test_replicas_copy_the_tail():
    lines = sense_decision.replica_lines(Netlist(SENSE), "xdut.se", "vdd_b")
    assert "vtailrep_se vdd_b tailrep_se_d 0" in lines
    assert "xtailrep_se tailrep_se_d xdut.se 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1" in lines
    assert "xtailrep_on tailrep_on_d vdd_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1" in lines
    with pytest.raises(NetlistError):
        sense_decision.replica_lines(Netlist(SENSE.replace("XMTAIL", "XMFOOT")), "se", "vdd_b")
