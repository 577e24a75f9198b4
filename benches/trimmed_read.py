#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trimmed_read.py: production trim search, then the pattern at the corner
# ----------------------------------------------------------------------------
"""Command bench: one run is one die (one mismatch sample).

The trim search runs at trim_vdd and trim_temp on the corner's process. At a
code it reads every word of an array preset to the checkerboard, then to its
inverse. Pass and fail are monotonic in the code, so code 0 and then a
bisection find the tester's first passing code. The chosen code is that
code plus one guard step.
The macro then writes and reads the pattern at the corner with that code.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "scripts"))

import macro_check  # noqa: E402
import macro_deck  # noqa: E402
import pattern  # noqa: E402

CODES = 8
NGSPICE_SECONDS = 1800


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def header_at(source, vdd, temp, target):
    """The corner's header with the supply and temperature replaced.

    Seed and mismatch switches are kept, so the die is the same one.
    """
    text = pathlib.Path(source).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if temps != 1 or vdds != 1:
        raise BenchError(f"{source}: expected one .temp and one .param vdd line")
    pathlib.Path(target).write_text(text)
    return target


def preset_reads(inverse):
    words = range(pattern.WORDS)
    preset = {w: pattern.checkerboard(w, inverse) for w in words}
    sequence = [pattern.Access(False, w, preset[w]) for w in words]
    return preset, sequence


def simulate(name, text, workdir):
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                                timeout=NGSPICE_SECONDS, capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_SECONDS} s") from None
    output = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|Timestep too small", output):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    return workdir / f"{name}.dat"


def includes(workdir):
    netlist = environment("SIGNOFF_NETLIST")
    blocks = [str(ROOT / "spice" / f"{name}.spice") for name in macro_deck.BLOCK_FILES]
    return [netlist] + blocks


def passes(code, header, workdir, vdd):
    """Every word of both presets reads correctly at this code."""
    correct = 0
    for inverse in (False, True):
        preset, sequence = preset_reads(inverse)
        name = f"search_code{code}_{'inverse' if inverse else 'checkerboard'}"
        text = macro_deck.deck(f"{name}: trim search read", sequence, code, macro_deck.macro_saves(False),
                               f"{name}.dat", preset=preset, header=[header], includes=includes(workdir))
        data = macro_check.read_wrdata(str(simulate(name, text, workdir)))
        correct += macro_check.score(data, sequence, vdd)["bits"]
    total = 2 * pattern.WORDS * pattern.BITS
    print(f"search_code{code}_bits = {correct}")
    return correct == total


def first_passing_code(test):
    """Least code that passes; CODES when none does.

    Code 0 is tried first, as the tester's first step, and a bisection of
    codes 1 to 7 follows only when it fails, so at most four codes are run.
    """
    if test(0):
        return 0
    low, high = 1, CODES
    while low < high:
        middle = (low + high) // 2
        if test(middle):
            high = middle
        else:
            low = middle + 1
    return low


def main():
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    corner_header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    trim_vdd = float(environment("SIGNOFF_TRIM_VDD"))
    trim_temp = float(environment("SIGNOFF_TRIM_TEMP"))

    trim_header = header_at(corner_header, trim_vdd, trim_temp, workdir / "trim_header.spice")
    first = first_passing_code(lambda code: passes(code, str(trim_header), workdir, trim_vdd))
    rejected = first >= CODES - 1
    chosen = min(first + 1, CODES - 1)
    print(f"first_code = {first}")
    print(f"trim_code = {chosen}")
    print(f"rejected = {int(rejected)}")

    sequence = pattern.march()
    saves = macro_deck.macro_saves(False) + ["v(xdut.se)"]
    saves += [f"v(xdut.bl{b})" for b in range(pattern.BITS)] + [f"v(xdut.blb{b})" for b in range(pattern.BITS)]
    text = macro_deck.deck(f"trimmed_read: pattern at the corner, TRIM {chosen}", sequence, chosen, saves,
                           "final.dat", header=[corner_header], includes=includes(workdir))
    data = macro_check.read_wrdata(str(simulate("final", text, workdir)))
    figures = macro_check.score(data, sequence, vdd)
    split = macro_check.split_at_sense(data, sequence, vdd)
    print(f"correct_bits = {figures['bits']}")
    print(f"access_ns = {figures['access_ns']:.4f}")
    print(f"split_mv = {split:.2f}")
    print(f"se_read_min = {figures['se_read_min']}")
    print(f"se_read_max = {figures['se_read_max']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, macro_check.CheckError) as error:
        print(f"trimmed_read: {error}", file=sys.stderr)
        sys.exit(1)
