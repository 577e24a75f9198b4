#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep_table.py: table of the dice of a trim sweep
# ----------------------------------------------------------------------------
"""Usage: sweep_table.py CORNER RUN_DIR OFFSETS_CSV

RUN_DIR holds one folder a die (CORNER_sample_N) with the command.log of
trimmed_read. OFFSETS_CSV is the values.csv of a sense_offset run at the
corner, which gives the offset sigma of its samples.
"""

import csv
import pathlib
import re
import sys

FIELDS = ["first_code", "trim_code", "rejected", "correct_bits", "access_ns", "split_mv", "cpu_s"]
FULL_BITS = 512


class TableError(Exception):
    pass


def read_die(log):
    """Figures that one die printed, each exactly once."""
    if not log.exists():
        raise TableError(f"no log {log}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in FIELDS:
            continue
        name, text = match.groups()
        if name in figures:
            raise TableError(f"{log}: {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise TableError(f"{log}: {name} = {text} is not a number") from None
    missing = [name for name in FIELDS if name not in figures]
    if missing:
        raise TableError(f"{log}: no {', '.join(missing)}")
    return figures


def dice(corner, run_dir):
    folders = sorted(pathlib.Path(run_dir).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise TableError(f"no dice of {corner} in {run_dir}")
    return [(int(folder.name.rsplit("_", 1)[1]), read_die(folder / "command.log")) for folder in folders]


def offset_sigma(values_csv, corner, row="sense_offset_sigma"):
    """The sigma that signoff gives for the row at the corner, mV."""
    path = pathlib.Path(values_csv)
    if not path.exists():
        raise TableError(f"no file {path}")
    found = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            where = record.get("where") or ""
            if record.get("row") == row and where.startswith(f"{corner},") and "sigma" in where:
                try:
                    found.append(float(record["value"]))
                except (TypeError, ValueError):
                    raise TableError(f"{path}: sigma {record.get('value')} is not a number") from None
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} {row} sigmas at {corner}, expected one")
    return found[0]


def passed(figures):
    return figures["correct_bits"] == FULL_BITS and figures["rejected"] == 0


def table(corner, rows, sigma_mv):
    if sigma_mv <= 0:
        raise TableError("the offset sigma must be positive")
    lines = ["| Corner | Die | First code | Chosen code | Split (mV) | Split / sigma | Access (ns) | Result | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for die, figures in rows:
        result = "pass" if passed(figures) else ("rejected" if figures["rejected"] else "fail")
        lines.append(f"| {corner} | {die} | {figures['first_code']:.0f} | {figures['trim_code']:.0f} "
                     f"| {figures['split_mv']:.1f} | {figures['split_mv'] / sigma_mv:.2f} "
                     f"| {figures['access_ns']:.3f} | {result} | {figures['cpu_s']:.0f} |")
    return lines


def summary(corner, rows, sigma_mv):
    least = min(figures["split_mv"] for _, figures in rows)
    slowest = max(figures["access_ns"] for _, figures in rows)
    codes = {}
    for _, figures in rows:
        codes[int(figures["trim_code"])] = codes.get(int(figures["trim_code"]), 0) + 1
    spread = ", ".join(f"code {code}: {count}" for code, count in sorted(codes.items()))
    failed = sum(1 for _, figures in rows if not passed(figures))
    return [f"{corner}: {len(rows)} dice, {failed} failed or rejected, chosen codes {spread}, "
            f"least split {least:.1f} mV ({least / sigma_mv:.2f} sigma), slowest access {slowest:.3f} ns"]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 3:
        raise TableError(__doc__.strip())
    corner, run_dir, offsets_csv = args
    sigma_mv = offset_sigma(offsets_csv, corner)
    rows = dice(corner, run_dir)
    print(f"offset sigma at {corner}: {sigma_mv:.2f} mV")
    print("\n".join(table(corner, rows, sigma_mv) + [""] + summary(corner, rows, sigma_mv)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        sys.exit(1)
