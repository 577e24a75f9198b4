# ----------------------------------------------------------------------------
# sense_decision.py: decision instant of the sense amplifier's tail
# ----------------------------------------------------------------------------

import numpy as np

from command_bench import BenchError
from error_model import checked_samples
from spice_netlist import size

SENSE_AMP = "sense_amp"
TAIL = "XMTAIL"

# Share of the tail's current at SE = VDD that marks the decision
ONSET = 0.01

# Replica names in a deck
ON_SE = "tailrep_se"
FULLY_ON = "tailrep_on"
CURRENTS = (f"i(v{ON_SE})", f"i(v{FULLY_ON})")


def tail(netlist):
    """Model, width and length (um) of the sense amplifier's tail device."""
    device = netlist.device(SENSE_AMP, TAIL)
    width, length = size(device)
    return device.cell, width, length


def replica_lines(netlist, se, supply, ground="0"):
    """Two copies of the tail, drains on the supply through 0 V sources.

    One has its gate on SE, the other on the supply, whose current is the
    reference. The vectors to save are CURRENTS.
    """
    model, width, length = tail(netlist)
    lines = ["* tail replicas: gate on SE, and fully on for the reference"]
    for name, gate in ((ON_SE, se), (FULLY_ON, supply)):
        lines += [f"v{name} {supply} {name}_d 0",
                  f"x{name} {name}_d {gate} {ground} {ground} {model} l={length:g} w={width:g} nf=1"]
    return lines


# ----------------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------------

def _checked(time, values, name):
    return checked_samples(time, values, name, BenchError)[1]


def _rising(time, values, level, start, stop):
    """Times in [start, stop] where values rise through level, interpolated."""
    found = []
    for k in range(1, time.size):
        if time[k] < start or time[k - 1] > stop:
            continue
        if values[k - 1] < level <= values[k]:
            instant = time[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (time[k] - time[k - 1])
            if start <= instant <= stop:
                found.append(instant)
    return found


def decision_instant(time, se, current, reference, vdd, after=0.0):
    """First time after SE starts to rise that the replica on SE carries
    ONSET of the fully-on replica's current.

    SE's edge is its first rise through half the supply after `after`, and
    the decision is the last rise of the replica's current through the
    level before that edge. Either missing, or a current already above the
    level at `after`, fails.
    """
    time = np.asarray(time, dtype=float)
    se = _checked(time, se, "SE")
    current = _checked(time, current, "replica current on SE")
    reference = _checked(time, reference, "reference replica current")

    window = time >= after
    if not np.any(window):
        raise BenchError(f"the run ends before {after:.4g} s")
    on = float(np.median(reference[window]))
    if not on > 0 or np.ptp(reference[window]) > 0.05 * on:
        raise BenchError(f"reference replica current {on:.4g} A is not a steady positive current")
    level = ONSET * on
    start = int(np.argmax(window))
    if current[start] >= level:
        raise BenchError(f"the replica on SE already carries {current[start] / on:.3g} of its current at {after:.4g} s")

    edges = _rising(time, se, vdd / 2, after, time[-1])
    if not edges:
        raise BenchError(f"SE does not rise through {vdd / 2:.3g} V after {after:.4g} s")
    onsets = _rising(time, current, level, after, edges[0])
    if not onsets:
        raise BenchError(f"the replica on SE never reaches {ONSET:g} of its current before SE's edge")
    return onsets[-1]


def value_at(time, values, instant, name="signal"):
    time = np.asarray(time, dtype=float)
    values = _checked(time, values, name)
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{name}: {instant:.4g} s outside the run")
    return float(np.interp(instant, time, values))
