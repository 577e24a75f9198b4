#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_check.py: scores a macro run against its access sequence
# ----------------------------------------------------------------------------
"""Reads the wrdata file of a macro deck and prints its figures.

Usage: macro_check.py DATA_FILE SEQUENCE[,SEQUENCE...] [--vdd V]

A relative DATA_FILE is taken in $SIGNOFF_DIR when that is set.
"""

import argparse
import math
import os
import sys

import numpy as np

import macro_deck
import pattern

# name: access sequence and its clock period, ns
SEQUENCES = {
    "march":      (pattern.march,        pattern.CYCLE_NS),
    "address":    (pattern.address_pass, pattern.CYCLE_NS),
    "long_clock": (pattern.long_clock,   pattern.LONG_CYCLE_NS),
    "trim":       (pattern.trim_sweep,   pattern.CYCLE_NS),
    "reread":     (pattern.reread,       pattern.CYCLE_NS),
}
SAMPLE_BEFORE_RISE_NS = 0.5
TAIL_ONSET = 0.25

# The decision instant: a replica of the tail on SE reaching 1% of its peak
TAIL_CURRENT = "i(vonset)"
ONSET_FRACTION = 0.01

# A ratio needs a bit-line split well above the solver's noise
RATIO_FLOOR_V = 1e-3
ROW_OPEN_FRACTION = 0.1
NS = 1e-9
PS = 1e-12


class CheckError(Exception):
    pass


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: one header, then numbers."""
    if not os.path.exists(path):
        raise CheckError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise CheckError(f"{path}: no 'time' header")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(f) for f in fields])
            except ValueError:
                raise CheckError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise CheckError(f"{path}: no samples")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return {name.lower(): table[:, k] for k, name in enumerate(header)}


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise CheckError(f"no vector {name} in the data") from None


def crossings(time, wave, level, start, stop, rising=None):
    """Times where wave crosses level inside [start, stop], interpolated."""
    index = np.nonzero((time >= start) & (time <= stop))[0]
    if len(index) < 2:
        return []
    t, v = time[index], wave[index] - level
    found = []
    for k in range(len(t) - 1):
        a, b = v[k], v[k + 1]
        if a < 0 <= b:
            up = True
        elif a > 0 >= b:
            up = False
        else:
            continue
        if rising is not None and up != rising:
            continue
        found.append(t[k] + (t[k + 1] - t[k]) * (-a) / (b - a))
    return found


def cycle_bounds(time, cycle, cycle_ns):
    """Rise of a cycle and of the next, s; the data must reach the second."""
    rise = pattern.rise_time(cycle, cycle_ns) * NS
    end = rise + cycle_ns * NS
    if end > time[-1] * (1 + 1e-9):
        raise CheckError(f"the data stops at {time[-1] / NS:.2f} ns, before cycle {cycle} ends")
    return rise, end


def integrate(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def score(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Figures of one sequence that starts at first_cycle."""
    time = column(data, "time")
    clock = column(data, "v(clk)")
    current = column(data, "i(vmacro)")
    outputs = [column(data, f"v(q{bit})") for bit in range(pattern.BITS)]
    sense = data.get("v(xdut.se)")
    half = vdd / 2

    correct = 0
    read_bits = []
    worst_access = 0.0
    energies = []
    pulses_read = []
    pulses_write = 0
    previous = None
    for offset, access in enumerate(sequence):
        rise, end = cycle_bounds(time, first_cycle + offset, cycle_ns)

        if sense is not None and not access.idle:
            count = len(crossings(time, sense, half, rise, end, rising=True))
            if access.write:
                pulses_write += count
            else:
                pulses_read.append(count)
        if access.write or access.idle:
            continue

        window = (time >= rise) & (time <= end)
        energies.append(integrate(-current[window] * vdd, time[window]))

        clock_edges = crossings(time, clock, half, rise - 0.5 * NS, rise + 1.0 * NS, rising=True)
        if not clock_edges:
            raise CheckError(f"no CLK edge near {rise / NS:.2f} ns")
        clock_edge = clock_edges[0]
        sample = end - SAMPLE_BEFORE_RISE_NS * NS
        word = 0
        read_bits.append(0)
        for bit, wave in enumerate(outputs):
            one = float(np.interp(sample, time, wave)) > half
            word |= int(one) << bit
            expected = access.data >> bit & 1
            if one == bool(expected):
                correct += 1
                read_bits[-1] += 1
            if previous is not None and (previous >> bit & 1) != expected:
                edges = crossings(time, wave, half, clock_edge, sample, rising=bool(expected))
                delay = edges[0] - clock_edge if edges else sample - clock_edge
                worst_access = max(worst_access, delay)
        previous = word

    return {
        "bits": correct,
        "bits_of": len(read_bits) * pattern.BITS,
        "read_bits": read_bits,
        "read_pulses": pulses_read if sense is not None else None,
        "access_ns": worst_access / NS,
        "energy_pj": (sum(energies) / len(energies) / 1e-12) if energies else math.nan,
        "se_read_min": min(pulses_read) if pulses_read else None,
        "se_read_max": max(pulses_read) if pulses_read else None,
        "se_write": pulses_write if sense is not None else None,
    }


def bit_line_swing(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Largest bit-line drop of column 0 in a read, mV."""
    time = column(data, "time")
    lines = [column(data, "v(xdut.bl0)"), column(data, "v(xdut.blb0)")]
    worst = 0.0
    for offset, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(first_cycle + offset, cycle_ns) * NS
        window = (time >= rise) & (time <= rise + cycle_ns / 2 * NS)
        for wave in lines:
            worst = max(worst, vdd - float(wave[window].min()))
    return worst * 1e3


def decision_instants(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Time of every read's decision, where the replica tail's current first
    reaches ONSET_FRACTION of its peak in that read's high phase.

    A read whose replica tail draws no current fails.
    """
    time = column(data, "time")
    current = column(data, TAIL_CURRENT)
    instants = {}
    for offset, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(first_cycle + offset, cycle_ns) * NS
        window = (time >= rise) & (time <= rise + cycle_ns / 2 * NS)
        peak = float(current[window].max()) if window.any() else 0.0
        if not peak > 0:
            raise CheckError(f"no tail current in the read at {rise / NS:.2f} ns")
        edges = crossings(time, current, peak * ONSET_FRACTION, rise, rise + cycle_ns / 2 * NS, rising=True)
        if not edges:
            raise CheckError(f"no tail onset in the read at {rise / NS:.2f} ns")
        instants[offset] = edges[0]
    return instants


def split_at_sense(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS, inputs=None):
    """Least split at the sense amplifiers' inputs over all columns and
    reads, mV, at each read's decision instant, and the column that gave it.

    inputs maps a column to its (true, false) input vectors; the bit lines
    stand for a column that it does not name. Signed toward the stored
    data, so a split of the wrong sign is negative.
    """
    time = column(data, "time")
    instants = decision_instants(data, sequence, vdd, first_cycle, cycle_ns)
    names = {bit: (f"v(xdut.bl{bit})", f"v(xdut.blb{bit})") for bit in range(pattern.BITS)}
    names.update(inputs or {})
    waves = {bit: (column(data, true), column(data, false)) for bit, (true, false) in names.items()}
    least, where = math.inf, None
    for offset, instant in instants.items():
        access = sequence[offset]
        for bit in range(pattern.BITS):
            true, false = waves[bit]
            difference = float(np.interp(instant, time, true) - np.interp(instant, time, false))
            sign = 1 if access.data >> bit & 1 else -1
            if sign * difference < least:
                least, where = sign * difference, bit
    if where is None:
        raise CheckError("no read in the sequence")
    return least * 1e3, where


def input_split_ratio(data, sequence, vdd, bit, inputs, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Least ratio, over the reads, of one column's split at the sense
    amplifier's inputs to its bit-line split, at the decision instant."""
    time = column(data, "time")
    instants = decision_instants(data, sequence, vdd, first_cycle, cycle_ns)
    true_input, false_input = (column(data, name) for name in inputs)
    true_line, false_line = column(data, f"v(xdut.bl{bit})"), column(data, f"v(xdut.blb{bit})")
    least = math.inf
    for instant in instants.values():
        line = float(np.interp(instant, time, true_line) - np.interp(instant, time, false_line))
        if abs(line) < RATIO_FLOOR_V:
            raise CheckError(f"column {bit} has {line * 1e3:.2f} mV of bit-line split at {instant / NS:.2f} ns")
        split = float(np.interp(instant, time, true_input) - np.interp(instant, time, false_input))
        least = min(least, split / line)
    if least == math.inf:
        raise CheckError("no read in the sequence")
    return least


# ----------------------------------------------------------------------------
# Word lines, precharge and the cut
# ----------------------------------------------------------------------------

def word_lines(data):
    return [column(data, f"v(xdut.wl{row})") for row in range(pattern.WORDS)]


def first_edge(time, wave, level, start, stop, rising, what):
    edges = crossings(time, wave, level, start, stop, rising=rising)
    if not edges:
        raise CheckError(f"{what} between {start / NS:.2f} and {stop / NS:.2f} ns")
    return edges[0]


def word_line_pulses(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Cycles whose word lines rise other than once in all, or at all with CE low."""
    time = column(data, "time")
    rows = word_lines(data)
    wrong = 0
    for offset, access in enumerate(sequence):
        rise, end = cycle_bounds(time, first_cycle + offset, cycle_ns)
        total = sum(len(crossings(time, wave, vdd / 2, rise, end, rising=True)) for wave in rows)
        if total != (0 if access.idle else 1):
            wrong += 1
    return wrong


def spans(time, wave, level, above):
    """Intervals where wave is above (or below) level, ends interpolated."""
    inside = wave > level if above else wave < level
    found = []
    start = time[0] if inside[0] else None
    for k in range(1, len(time)):
        if inside[k] == inside[k - 1]:
            continue
        a, b = wave[k - 1] - level, wave[k] - level
        edge = time[k - 1] + (time[k] - time[k - 1]) * (-a) / (b - a)
        if inside[k]:
            start = edge
        else:
            found.append((start, edge))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def union(intervals):
    merged = []
    for start, stop in sorted(intervals):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], stop))
        else:
            merged.append((start, stop))
    return merged


def intersection(first, second):
    """Overlaps of two sorted lists of disjoint intervals."""
    found = []
    i = j = 0
    while i < len(first) and j < len(second):
        start = max(first[i][0], second[j][0])
        stop = min(first[i][1], second[j][1])
        if start < stop:
            found.append((start, stop))
        if first[i][1] < second[j][1]:
            i += 1
        else:
            j += 1
    return found


def precharge_overlap(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Longest time with PCB below half the supply while any row is above
    a tenth of it, ps, from the low phase before the first cycle."""
    time = column(data, "time")
    precharge = column(data, "v(xdut.pcb)")
    rows = word_lines(data)
    cycle_bounds(time, first_cycle + len(sequence) - 1, cycle_ns)
    start = (pattern.rise_time(first_cycle, cycle_ns) - cycle_ns / 2) * NS
    stop = pattern.rise_time(first_cycle + len(sequence), cycle_ns) * NS
    window = (time >= start) & (time <= stop)
    t = time[window]
    open_rows = union([span for wave in rows for span in spans(t, wave[window], ROW_OPEN_FRACTION * vdd, True)])
    precharging = spans(t, precharge[window], vdd / 2, False)
    overlaps = intersection(open_rows, precharging)
    return max((stop - start for start, stop in overlaps), default=0.0) / PS


def kick(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Largest move of column 0's high bit line in a read, from its level
    when the row rises to PCB falling, mV."""
    time = column(data, "time")
    precharge = column(data, "v(xdut.pcb)")
    true_line, false_line = column(data, "v(xdut.bl0)"), column(data, "v(xdut.blb0)")
    rows = word_lines(data)
    half = vdd / 2
    worst = 0.0
    for offset, access in enumerate(sequence):
        if access.write or access.idle:
            continue
        rise, end = cycle_bounds(time, first_cycle + offset, cycle_ns)
        opened = first_edge(time, rows[access.address], half, rise, end, True,
                            f"word line {access.address} does not rise")
        closed = first_edge(time, precharge, half, opened, end, False, "PCB does not fall")
        high = true_line if access.data & 1 else false_line
        level = float(np.interp(opened, time, high))
        window = (time >= opened) & (time <= closed)
        if np.any(window):
            worst = max(worst, float(np.max(np.abs(high[window] - level))))
    return worst * 1e3


def cut_delay(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Worst delay from SE rising to the selected row falling, over the reads, ps."""
    time = column(data, "time")
    sense = column(data, "v(xdut.se)")
    rows = word_lines(data)
    half = vdd / 2
    worst = -math.inf
    for offset, access in enumerate(sequence):
        if access.write or access.idle:
            continue
        rise, end = cycle_bounds(time, first_cycle + offset, cycle_ns)
        fired = first_edge(time, sense, half, rise, end, True, "SE does not rise")
        row = rows[access.address]
        opened = first_edge(time, row, half, rise, end, True, f"word line {access.address} does not rise")
        closed = first_edge(time, row, half, opened, end, False, f"word line {access.address} does not fall")
        worst = max(worst, closed - fired)
    if worst == -math.inf:
        raise CheckError("no read in the sequence")
    return worst / PS


# ----------------------------------------------------------------------------
# Sense-enable delay: history and trim codes
# ----------------------------------------------------------------------------

def sense_delays(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """DWL rising to SE rising in each read, ps; None in other cycles."""
    time = column(data, "time")
    dummy = column(data, "v(xdut.dwl)")
    sense = column(data, "v(xdut.se)")
    half = vdd / 2
    delays = []
    for offset, access in enumerate(sequence):
        rise, end = cycle_bounds(time, first_cycle + offset, cycle_ns)
        if access.write or access.idle:
            delays.append(None)
            continue
        start = first_edge(time, dummy, half, rise, end, True, "DWL does not rise")
        fired = first_edge(time, sense, half, start, end, True, "SE does not rise after DWL")
        delays.append((fired - start) / PS)
    return delays


def history_delays(sequence, delays):
    """SE delay of the first read after a write, after a read and after at
    least two idle cycles, all at one code."""
    found = {}
    for index in range(1, len(sequence)):
        access = sequence[index]
        if access.write or access.idle:
            continue
        before = sequence[index - 1]
        if before.idle:
            if index < 2 or not sequence[index - 2].idle:
                continue
            kind = "idle"
        else:
            kind = "write" if before.write else "read"
        found.setdefault(kind, index)
    missing = [kind for kind in ("write", "read", "idle") if kind not in found]
    if missing:
        raise CheckError(f"no read after {missing[0]} cycles in the sequence")
    if len({sequence[index].trim for index in found.values()}) != 1:
        raise CheckError("the history reads do not share one trim code")
    return {kind: delays[index] for kind, index in found.items()}


def code_steps(codes, delays):
    """SE delay of reads at codes 0 to 7 in order, and the steps between them."""
    if list(codes) != list(range(pattern.CODES)):
        raise CheckError(f"the trim reads run through codes {list(codes)}, not 0 to {pattern.CODES - 1}")
    return [after - before for before, after in zip(delays, delays[1:])]


def trim_lines(data, sequence, vdd, first_cycle, cycle_ns):
    """History and code figures of the trim sequence."""
    delays = sense_delays(data, sequence, vdd, first_cycle, cycle_ns)
    count = len(pattern.trim_history())
    history = history_delays(sequence[:count], delays[:count])
    codes = [access.trim for access in sequence[count:]]
    steps = code_steps(codes, delays[count:])
    lines = [f"se_after_{kind}_ps = {history[kind]:.2f}" for kind in ("write", "read", "idle")]
    lines.append(f"history_spread_ps = {max(history.values()) - min(history.values()):.2f}")
    lines += [f"se_code{code}_ps = {delay:.2f}" for code, delay in zip(codes, delays[count:])]
    lines.append(f"trim_steps_not_rising = {sum(1 for step in steps if step <= 0)}")
    lines.append(f"trim_least_step_ps = {min(steps):.2f}")
    return lines


def report(data, names, vdd):
    """Printed lines for the sequences run back to back."""
    lines = []
    first = 0
    unknown = [name for name in names if name not in SEQUENCES]
    if unknown:
        raise CheckError(f"unknown sequence {unknown[0]}")
    if len({SEQUENCES[name][1] for name in names}) > 1:
        raise CheckError("sequences run back to back must share one clock period")
    for name in names:
        make, cycle_ns = SEQUENCES[name]
        sequence = make()
        if name == "trim":
            lines += trim_lines(data, sequence, vdd, first, cycle_ns)
            first += len(sequence)
            continue

        figures = score(data, sequence, vdd, first, cycle_ns)
        if name == "march":
            lines.append(f"correct_bits = {figures['bits']}")
            lines.append(f"access_ns = {figures['access_ns']:.4f}")
            lines.append(f"energy_pj = {figures['energy_pj']:.4f}")
            if "v(xdut.bl0)" in data:
                lines.append(f"bl_swing_mv = {bit_line_swing(data, sequence, vdd, first, cycle_ns):.1f}")
            lines.append(f"kick_mv = {kick(data, sequence, vdd, first, cycle_ns):.1f}")
            lines.append(f"cut_ps = {cut_delay(data, sequence, vdd, first, cycle_ns):.1f}")
            probe = pattern.BITS - 1
            if TAIL_CURRENT in data and f"v(xdut.bl{probe})" in data:
                ratio = input_split_ratio(data, sequence, vdd, probe, macro_deck.input_vectors(probe),
                                          first, cycle_ns)
                lines.append(f"input_split_ratio = {ratio:.3f}")
        elif name == "reread":
            # The second read leaves Q as it was, so a read that never
            # sensed would score correct. Its one SE pulse is required.
            column(data, "v(xdut.se)")
            if figures["read_pulses"][-1] != 1:
                raise CheckError(f"the second read has {figures['read_pulses'][-1]} SE pulses, not 1")
            lines.append(f"reread_bits = {figures['bits']}")
            lines.append(f"reread_second_bits = {figures['read_bits'][-1]}")
        else:
            lines.append(f"{name}_bits = {figures['bits']}")
        if name in ("march", "long_clock"):
            lines.append(f"{name}_wl_pulse_errors = {word_line_pulses(data, sequence, vdd, first, cycle_ns)}")
            lines.append(f"{name}_pcb_overlap_ps = {precharge_overlap(data, sequence, vdd, first, cycle_ns):.1f}")
        if figures["se_read_min"] is not None:
            lines.append(f"{name}_se_read_min = {figures['se_read_min']}")
            lines.append(f"{name}_se_read_max = {figures['se_read_max']}")
            lines.append(f"{name}_se_write = {figures['se_write']}")
        first += len(sequence)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("sequences")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise CheckError("no supply voltage: give --vdd or SIGNOFF_VDD")
    path = args.data
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    data = read_wrdata(path)
    for line in report(data, args.sequences.split(","), vdd):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except CheckError as error:
        print(f"macro_check: {error}", file=sys.stderr)
        sys.exit(1)
