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

import pattern

# name: access sequence and its clock period, ns
SEQUENCES = {
    "march":      (pattern.march,        pattern.CYCLE_NS),
    "address":    (pattern.address_pass, pattern.CYCLE_NS),
    "long_clock": (pattern.long_clock,   pattern.LONG_CYCLE_NS),
}
SAMPLE_BEFORE_RISE_NS = 0.5
NS = 1e-9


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
    worst_access = 0.0
    energies = []
    pulses_read = []
    pulses_write = 0
    previous = None
    for offset, access in enumerate(sequence):
        cycle = first_cycle + offset
        rise = pattern.rise_time(cycle, cycle_ns) * NS
        end = rise + cycle_ns * NS
        if end > time[-1] * (1 + 1e-9):
            raise CheckError(f"the data stops at {time[-1] / NS:.2f} ns, before cycle {cycle} ends")

        if sense is not None:
            count = len(crossings(time, sense, half, rise, end, rising=True))
            if access.write:
                pulses_write += count
            else:
                pulses_read.append(count)
        if access.write:
            continue

        window = (time >= rise) & (time <= end)
        energies.append(integrate(-current[window] * vdd, time[window]))

        clock_edges = crossings(time, clock, half, rise - 0.5 * NS, rise + 1.0 * NS, rising=True)
        if not clock_edges:
            raise CheckError(f"no CLK edge near {rise / NS:.2f} ns")
        clock_edge = clock_edges[0]
        sample = end - SAMPLE_BEFORE_RISE_NS * NS
        word = 0
        for bit, wave in enumerate(outputs):
            one = float(np.interp(sample, time, wave)) > half
            word |= int(one) << bit
            expected = access.data >> bit & 1
            if one == bool(expected):
                correct += 1
            if previous is not None and (previous >> bit & 1) != expected:
                edges = crossings(time, wave, half, clock_edge, sample, rising=bool(expected))
                delay = edges[0] - clock_edge if edges else sample - clock_edge
                worst_access = max(worst_access, delay)
        previous = word

    reads = sum(1 for access in sequence if not access.write)
    return {
        "bits": correct,
        "bits_of": reads * pattern.BITS,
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


def split_at_sense(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Least bit-line split at SE over all columns and reads, mV.

    Signed toward the stored data, so a split of the wrong sign is negative.
    A read with no SE edge fails.
    """
    time = column(data, "time")
    sense = column(data, "v(xdut.se)")
    true_lines = [column(data, f"v(xdut.bl{bit})") for bit in range(pattern.BITS)]
    false_lines = [column(data, f"v(xdut.blb{bit})") for bit in range(pattern.BITS)]
    least = math.inf
    for offset, access in enumerate(sequence):
        if access.write:
            continue
        rise = pattern.rise_time(first_cycle + offset, cycle_ns) * NS
        edges = crossings(time, sense, vdd / 2, rise, rise + cycle_ns / 2 * NS, rising=True)
        if not edges:
            raise CheckError(f"no SE edge in the read at {rise / NS:.2f} ns")
        for bit in range(pattern.BITS):
            difference = float(np.interp(edges[0], time, true_lines[bit]) - np.interp(edges[0], time, false_lines[bit]))
            sign = 1 if access.data >> bit & 1 else -1
            least = min(least, sign * difference)
    if least == math.inf:
        raise CheckError("no read in the sequence")
    return least * 1e3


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
        figures = score(data, sequence, vdd, first, cycle_ns)
        if name == "march":
            lines.append(f"correct_bits = {figures['bits']}")
            lines.append(f"access_ns = {figures['access_ns']:.4f}")
            lines.append(f"energy_pj = {figures['energy_pj']:.4f}")
            if "v(xdut.bl0)" in data:
                lines.append(f"bl_swing_mv = {bit_line_swing(data, sequence, vdd, first, cycle_ns):.1f}")
        else:
            lines.append(f"{name}_bits = {figures['bits']}")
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
