#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trimmed_read.py: production trim search, then the pattern at the corner
# ----------------------------------------------------------------------------
"""Command bench: one run is one die (one mismatch sample).

The probe runs at trim_vdd and trim_temp on the corner's process, as the
tester does. Two words preset to 0x5555 and 0xAAAA put both polarities on
every column. They are read at code 0, then the TRIM pins step up between
cycles and they are read at every code to 7, 16 reads in one ngspice
session. The self-test controller's own RTL then replays its search on that
table in Icarus, against a behavioural macro that reads wrong data at every
failing code, so trim_code and rejected are the controller's outputs. It
stops at the first passing code upward from code 0 and sets TRIM one guard
step above it. A die whose first passing code is 7, or that never passes, is
rejected with TRIM held at 7. The macro then writes and reads the pattern at
the corner with the controller's TRIM, rejected or not. first_code is the
table's own first passing code, and search_agrees is 1 when the controller's
TRIM and reject equal the rule applied to the table.

The probe leaves out what the final pattern covers: it reads only words 0
and 1, so a weak cell in another row is seen only by the final run, and its
words are preset by .ic, so no write comes before a probe read. Noise is
not simulated in either run.
"""

import resource
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "scripts"))

import macro_check  # noqa: E402
import macro_deck  # noqa: E402
import pattern  # noqa: E402
from command_bench import BenchError, environment, simulate  # noqa: E402

CODES = 8
REPLAY_SOURCES = ("rtl/segmora_bist.sv", "tests/bist/segmora_model.sv", "tests/bist/segmora_bist_replay_tb.sv")
REPLAY_FIGURES = ("trim", "reject", "done")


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


def probe_sequence():
    """Words 0 and 1 read at every code, lowest code first, TRIM set per cycle."""
    return [pattern.Access(False, word, pattern.checkerboard(word), trim=code)
            for code in range(CODES) for word in (0, 1)]


def includes(workdir):
    """The signoff netlist, then the block files that it does not hold.

    The netlist carries the drawn column's extraction, so the schematic
    sram_column is left out.
    """
    netlist = environment("SIGNOFF_NETLIST")
    blocks = [str(ROOT / "spice" / f"{name}.spice") for name in macro_deck.BLOCK_FILES if name != "sram_column"]
    return [netlist] + blocks


def probe(header, workdir, vdd):
    """Pass or fail of each code: both words read correctly on every column."""
    sequence = probe_sequence()
    preset = {w: pattern.checkerboard(w) for w in range(pattern.WORDS)}
    text = macro_deck.deck("probe: words 0 and 1 read at every code, TRIM stepped between cycles", sequence, 0,
                           macro_deck.macro_saves(False), "probe.dat", preset=preset, header=[header],
                           includes=includes(workdir), drawn=True)
    simulate("probe", text, workdir)
    data = macro_check.read_wrdata(str(workdir / "probe.dat"))
    table = []
    for code in range(CODES):
        cycles = [cycle for cycle, access in enumerate(sequence) if access.trim == code]
        reads = [sequence[cycle] for cycle in cycles]
        bits = macro_check.score(data, reads, vdd, first_cycle=cycles[0])["bits"]
        print(f"probe_code{code}_bits = {bits}")
        table.append(bits == len(reads) * pattern.BITS)
    return table


def first_passing_code(table):
    """Least passing code, searched upward from 0; CODES when none passes."""
    for code, passed in enumerate(table):
        if passed:
            return code
    return CODES


def non_monotonic(table):
    """Codes that fail above a passing code."""
    first = first_passing_code(table)
    return sum(1 for passed in table[first:] if not passed)


def pass_mask(table):
    """Bit c set when code c passes."""
    return sum(1 << code for code, passed in enumerate(table) if passed)


def table_rule(table):
    """TRIM and reject that the search rule gives for the table."""
    first = first_passing_code(table)
    return min(first + 1, CODES - 1), first >= CODES - 1


# ----------------------------------------------------------------------------
# Controller replay
# ----------------------------------------------------------------------------

def run_tool(name, command, workdir):
    log = workdir / f"{name}.log"
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{name}: {command[0]} not found") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: {command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def compile_replay(workdir, root):
    image = workdir / "replay.vvp"
    sources = [str(root / source) for source in REPLAY_SOURCES]
    run_tool("replay_compile", ["iverilog", "-g2012", "-o", str(image)] + sources, workdir)
    return image


def read_replay(text):
    """TRIM and reject from the replay's output, each printed exactly once."""
    values = {}
    for name in REPLAY_FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1 or not re.fullmatch(r"[0-9]+", found[0]):
            raise BenchError(f"replay: expected one line '{name} = N', found {found}")
        values[name] = int(found[0])
    if values["done"] != 1 or values["trim"] >= CODES or values["reject"] > 1:
        raise BenchError(f"replay: done {values['done']}, trim {values['trim']}, reject {values['reject']}")
    return values["trim"], bool(values["reject"])


def replay(image, mask, workdir):
    """The controller's TRIM and reject after its search on a pass mask."""
    output = run_tool("replay", ["vvp", "-n", str(image), f"+mask={mask}"], workdir)
    return read_replay(output)


def main():
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    corner_header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    trim_vdd = float(environment("SIGNOFF_TRIM_VDD"))
    trim_temp = float(environment("SIGNOFF_TRIM_TEMP"))

    # The replay is compiled ahead of the probe, so a missing Icarus fails
    # in seconds rather than after the probe's ngspice run.
    image = compile_replay(workdir, ROOT)

    trim_header = header_at(corner_header, trim_vdd, trim_temp, workdir / "trim_header.spice")
    table = probe(str(trim_header), workdir, trim_vdd)
    mask = pass_mask(table)
    chosen, rejected = replay(image, mask, workdir)
    print(f"probe_pass_mask = {mask}")
    print(f"probe_non_monotonic = {non_monotonic(table)}")
    print(f"first_code = {first_passing_code(table)}")
    print(f"trim_code = {chosen}")
    print(f"rejected = {int(rejected)}")
    print(f"search_agrees = {int((chosen, rejected) == table_rule(table))}")

    sequence = pattern.march()
    saves = macro_deck.macro_saves(False) + ["v(xdut.se)", "i(vonset)"]
    saves += [f"v(xdut.bl{b})" for b in range(pattern.BITS)] + [f"v(xdut.blb{b})" for b in range(pattern.BITS)]
    inputs = {bit: macro_deck.input_vectors(bit) for bit in range(pattern.BITS)}
    saves += [name for pair in inputs.values() for name in pair if name not in saves]
    text = macro_deck.deck(f"trimmed_read: pattern at the corner, TRIM {chosen}", sequence, chosen, saves,
                           "final.dat", header=[corner_header], includes=includes(workdir), onset=True)
    simulate("final", text, workdir)
    data = macro_check.read_wrdata(str(workdir / "final.dat"))
    figures = macro_check.score(data, sequence, vdd)
    split, split_column = macro_check.split_at_sense(data, sequence, vdd, inputs=inputs)
    print(f"correct_bits = {figures['bits']}")
    print(f"access_ns = {figures['access_ns']:.4f}")
    print(f"split_mv = {split:.2f}")
    print(f"split_column = {split_column}")
    print(f"se_read_min = {figures['se_read_min']}")
    print(f"se_read_max = {figures['se_read_max']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, macro_check.CheckError) as error:
        print(f"trimmed_read: {error}", file=sys.stderr)
        sys.exit(1)
