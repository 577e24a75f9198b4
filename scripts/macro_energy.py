#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro_energy.py: read energy of solid and checkerboard words
# ----------------------------------------------------------------------------
"""Usage: macro_energy.py DATA_FILE [--vdd V]

A relative DATA_FILE is taken in $SIGNOFF_DIR when that is set.
"""

import argparse
import os
import sys

import macro_check
import pattern

# ----------------------------------------------------------------------------
# Preset words and read sequence
# ----------------------------------------------------------------------------

ZEROS, ONES = 0x0000, 0xFFFF
CHECKERBOARD = (0x5555, 0xAAAA)
MEASURED = {0: ZEROS, 1: ONES, 2: CHECKERBOARD[0], 3: CHECKERBOARD[1]}
PATTERNS = {ZEROS: "zeros", ONES: "ones", CHECKERBOARD[0]: "checkerboard", CHECKERBOARD[1]: "checkerboard"}
PJ = 1e-12


def preset():
    """Every word of the array: the four measured words, the rest checkerboard."""
    words = {word: pattern.checkerboard(word) for word in range(pattern.WORDS)}
    words.update(MEASURED)
    return words


def read(word):
    return pattern.Access(False, word, MEASURED[word])


def reads():
    """Checkerboard words in turn, then zeros and ones in turn.

    Every read flips all 16 outputs from the read before, as in the
    checkerboard march, except the first and the one that moves from the
    checkerboard to the solid words.
    """
    return [read(word) for word in (3, 2, 3, 2, 3, 1, 0, 1, 0, 1)]


def counted(sequence):
    """Indices of the reads whose outputs all flip; only these are averaged.

    The first read starts from the latches' power-up state and the change
    of pattern flips 8 outputs, so both would mix other conditions in.
    """
    found = []
    for index in range(1, len(sequence)):
        before, access = sequence[index - 1], sequence[index]
        if access.write or access.idle or before.write or before.idle:
            continue
        if access.data ^ before.data == pattern.MASK:
            found.append(index)
    return found


# ----------------------------------------------------------------------------
# Energy per read and per pattern
# ----------------------------------------------------------------------------

def read_energies(data, sequence, vdd, first_cycle=0, cycle_ns=pattern.CYCLE_NS):
    """Energy from the macro's supply in each cycle, rise to rise, pJ."""
    time = macro_check.column(data, "time")
    current = macro_check.column(data, "i(vmacro)")
    energies = []
    for offset in range(len(sequence)):
        rise, end = macro_check.cycle_bounds(time, first_cycle + offset, cycle_ns)
        window = (time >= rise) & (time <= end)
        energies.append(macro_check.integrate(-current[window] * vdd, time[window]) / PJ)
    return energies


def pattern_energies(sequence, energies):
    """Mean energy of the counted reads of each pattern, pJ.

    The checkerboard figure is the mean of its 0x5555 and 0xAAAA means, so
    an unequal number of reads of the two does not weight one.
    """
    groups = {}
    for index in counted(sequence):
        value = sequence[index].data
        if value not in PATTERNS:
            raise macro_check.CheckError(f"read {index} has the word {value:#06x}, of no measured pattern")
        if not energies[index] > 0:
            raise macro_check.CheckError(f"read {index} draws {energies[index]:.4f} pJ from the supply")
        groups.setdefault(value, []).append(energies[index])

    missing = [value for value in PATTERNS if value not in groups]
    if missing:
        raise macro_check.CheckError(f"no counted read of {missing[0]:#06x}")
    mean = {value: sum(group) / len(group) for value, group in groups.items()}
    return {
        "zeros": mean[ZEROS],
        "ones": mean[ONES],
        "checkerboard": (mean[CHECKERBOARD[0]] + mean[CHECKERBOARD[1]]) / 2,
    }


def worst(figures):
    """Pattern with the highest energy, and that energy."""
    name = max(figures, key=figures.get)
    return name, figures[name]


def report(data, vdd, sequence=None):
    sequence = sequence or reads()
    figures = pattern_energies(sequence, read_energies(data, sequence, vdd))
    bits = macro_check.score(data, sequence, vdd)["bits"]
    lines = [f"energy_{name}_pj = {figures[name]:.4f}" for name in ("zeros", "ones", "checkerboard")]
    lines.append(f"energy_worst_pj = {worst(figures)[1]:.4f}")
    lines.append(f"correct_bits = {bits}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise macro_check.CheckError("no supply voltage: give --vdd or SIGNOFF_VDD")
    path = args.data
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    for line in report(macro_check.read_wrdata(path), vdd):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except macro_check.CheckError as error:
        print(f"macro_energy: {error}", file=sys.stderr)
        sys.exit(1)
