#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_trim.py: split and failure probability against trim code
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

CODES = 8
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TRIM_VDD = 1.62
TRIM_TEMP = 27
SUPPLY_RANGE = (1.62, 1.98)
MODEL_HEADER = ["Corner", "Supply (V)", "Temperature (C)", "Code", "Split (mV)", "P(fail)"]
TEMPERATURE_RANGE = (-40, 85)

# A log axis has no zero, so probabilities under the floor are drawn on it.
PROBABILITY_FLOOR = 1e-12

FIGURE_INCHES = (8, 5)
DPI = 100


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Transistor record: the trim_step block of a sign-off record
# ----------------------------------------------------------------------------

STEP_TITLE = "trim_step, split at the tail's onset (mV), codes 0 to 7:"
NUMBER = r"-?\d+(?:\.\d*)?"
ABSOLUTE_ROW = re.compile(rf"^\s+(\w+), ({NUMBER}) V, ({NUMBER}) C:((?:\s+\S+)+)\s*$")
CHANGE_ROW = re.compile(rf"^\s+change (?:from the trim condition )?to ({NUMBER}) V, ({NUMBER}) C "
                        rf"\((\w+)\):((?:\s+\S+)+)\s*$")


def _codes(text, where):
    fields = text.split()
    if len(fields) != CODES:
        raise RecordError(f"{where}: {len(fields)} values, expected {CODES}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise RecordError(f"{where}: not a number") from None


def _corner(name, where):
    if name not in CORNERS:
        raise RecordError(f"{where}: unknown corner {name!r}")
    return name


def parse_trim_step(path):
    """Split at each code from the trim_step block of a sign-off record.

    Returns {(corner, vdd, temp): [split at codes 0..7]} in mV. A change
    row is added to its corner's row at the trim condition.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    starts = [number for number, line in enumerate(lines) if line.strip() == STEP_TITLE]
    if len(starts) != 1:
        raise RecordError(f"{path}: {len(starts)} trim_step blocks, expected 1")

    rows, changes = {}, []
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number]
        where = f"{path}:{number + 1}"
        absolute, change = ABSOLUTE_ROW.match(line), CHANGE_ROW.match(line)
        if absolute:
            corner = _corner(absolute.group(1), where)
            key = (corner, float(absolute.group(2)), float(absolute.group(3)))
            if key in rows:
                raise RecordError(f"{where}: {key} given twice")
            rows[key] = _codes(absolute.group(4), where)
        elif change:
            corner = _corner(change.group(3), where)
            key = (corner, float(change.group(1)), float(change.group(2)))
            changes.append((key, _codes(change.group(4), where), where))
        elif re.match(r"^\s+(change\b|[a-z]{2},)", line):
            raise RecordError(f"{where}: unreadable trim_step row")
        else:
            break

    if not rows:
        raise RecordError(f"{path}: no split rows under the trim_step title")
    for key, deltas, where in changes:
        base = rows.get((key[0], TRIM_VDD, TRIM_TEMP))
        if base is None:
            raise RecordError(f"{where}: no {key[0]} row at the trim condition to add the change to")
        if key in rows:
            raise RecordError(f"{where}: {key} given twice")
        rows[key] = [split + delta for split, delta in zip(base, deltas)]
    return rows


# ----------------------------------------------------------------------------
# Model record: the markdown table of the error model
# ----------------------------------------------------------------------------

def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def _model_row(line, where, entries):
    cells = _cells(line)
    if len(cells) != len(MODEL_HEADER):
        raise RecordError(f"{where}: {len(cells)} cells, expected {len(MODEL_HEADER)}")
    corner = _corner(cells[0], where)
    try:
        vdd, temp, code = float(cells[1]), float(cells[2]), int(cells[3])
        split, probability = float(cells[4]), float(cells[5])
    except ValueError:
        raise RecordError(f"{where}: not a number") from None
    if not SUPPLY_RANGE[0] - 1e-6 <= vdd <= SUPPLY_RANGE[1] + 1e-6:
        raise RecordError(f"{where}: supply {vdd} V outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    if not TEMPERATURE_RANGE[0] <= temp <= TEMPERATURE_RANGE[1]:
        raise RecordError(f"{where}: temperature {temp} C outside {TEMPERATURE_RANGE[0]} to {TEMPERATURE_RANGE[1]} C")
    if not 0 <= code < CODES:
        raise RecordError(f"{where}: code {code} outside 0 to {CODES - 1}")
    if not (math.isfinite(split) and 0.0 <= probability <= 1.0):
        raise RecordError(f"{where}: split or probability out of range")
    key = (corner, round(vdd, 3), temp)
    if code in entries.setdefault(key, {}):
        raise RecordError(f"{where}: {corner} {vdd} V {temp:g} C code {code} given twice")
    entries[key][code] = (split, probability)


def parse_model_table(path):
    """Rows of the model's tables, as {(corner, vdd, temp): [(split_mv, p_fail)] by code}.

    The model prints one table a corner, so every table under the header is
    read. Every condition that appears must list codes 0 to 7 once.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    starts = [number for number, line in enumerate(lines)
              if line.strip().startswith("|") and _cells(line) == MODEL_HEADER]
    if not starts:
        raise RecordError(f"{path}: no model table")

    entries = {}
    for start in starts:
        if start + 1 >= len(lines) or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[start + 1].strip()):
            raise RecordError(f"{path}:{start + 2}: no separator under the table header")
        for number in range(start + 2, len(lines)):
            line = lines[number]
            if not line.strip().startswith("|"):
                break
            _model_row(line, f"{path}:{number + 1}", entries)

    if not entries:
        raise RecordError(f"{path}: model table has no rows")
    table = {}
    for key, by_code in entries.items():
        missing = [code for code in range(CODES) if code not in by_code]
        if missing:
            raise RecordError(f"{path}: {key[0]} {key[1]} V {key[2]:g} C lacks codes {missing}")
        table[key] = [by_code[code] for code in range(CODES)]
    return table


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def corner_order(corners):
    return sorted(set(corners), key=CORNERS.index)


def _grid(count):
    columns = min(count, 3)
    return (count + columns - 1) // columns, columns


def _axes(count, sharey):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows, columns = _grid(count)
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=DPI,
                                sharey=sharey, squeeze=False)
    flat = list(axes.flat)
    for spare in flat[count:]:
        spare.set_visible(False)
    return plt, figure, flat[:count]


def _condition(vdd, temp):
    return f"{vdd:.2f} V, {temp:g} C"


def _colours(conditions):
    palette = ["C0", "C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8", "C9"]
    return {condition: palette[index % len(palette)]
            for index, condition in enumerate(sorted(set(conditions)))}


def model_splits(rows):
    """The model's split at each code, held at zero before the word line opens the cells."""
    return [max(split, 0.0) for split, _ in rows]


def draw_split(transistor, model, path):
    """Transistor splits as solid lines, the model's at the same condition
    dashed in the same colour."""
    model = model or {}
    corners = corner_order([key[0] for key in transistor] + [key[0] for key in model])
    colours = _colours([key[1:] for key in transistor] + [key[1:] for key in model])
    plt, figure, axes = _axes(len(corners), sharey=True)
    codes = list(range(CODES))
    for axis, corner in zip(axes, corners):
        for (name, vdd, temp), splits in sorted(transistor.items()):
            if name == corner:
                axis.plot(codes, splits, marker="o", markersize=4, color=colours[(vdd, temp)],
                          label=_condition(vdd, temp))
        for (name, vdd, temp), rows in sorted(model.items()):
            if name == corner:
                axis.plot(codes, model_splits(rows), linestyle="--", color=colours[(vdd, temp)],
                          label=f"model, {_condition(vdd, temp)}")
        axis.axhline(0.0, color="gray", linewidth=0.6)
        axis.set_title(corner)
        axis.set_xticks(codes)
        axis.set_xlabel("TRIM code")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("split at the sense amplifier (mV)")
    figure.suptitle("Bit-line split against trim code")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_failure(model, path):
    corners = corner_order(key[0] for key in model)
    colours = _colours(key[1:] for key in model)
    plt, figure, axes = _axes(len(corners), sharey=True)
    codes = list(range(CODES))
    for axis, corner in zip(axes, corners):
        for (name, vdd, temp), rows in sorted(model.items()):
            if name == corner:
                shown = [max(probability, PROBABILITY_FLOOR) for _, probability in rows]
                axis.plot(codes, shown, marker="o", markersize=4, color=colours[(vdd, temp)],
                          label=_condition(vdd, temp))
        axis.set_yscale("log")
        axis.set_ylim(PROBABILITY_FLOOR / 3, 3.0)
        axis.set_title(corner)
        axis.set_xticks(codes)
        axis.set_xlabel("TRIM code")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7)
    axes[0].set_ylabel(f"P(fail) of a die (floor {PROBABILITY_FLOOR:g})")
    figure.suptitle("Read failure probability against trim code, error model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim plots of the datasheet")
    commands = parser.add_subparsers(dest="plot", required=True)
    split = commands.add_parser("split")
    split.add_argument("record", help="sign-off record holding the trim_step block")
    split.add_argument("png")
    split.add_argument("--model", help="model record; its split curves are added")
    failure = commands.add_parser("failure")
    failure.add_argument("model", help="model record")
    failure.add_argument("png")
    args = parser.parse_args(argv)

    try:
        if args.plot == "split":
            transistor = parse_trim_step(args.record)
            model = parse_model_table(args.model) if args.model else None
            draw_split(transistor, model, args.png)
            curves = len(transistor) + len(model or {})
        else:
            model = parse_model_table(args.model)
            draw_failure(model, args.png)
            curves = len(model)
    except RecordError as error:
        print(f"plot_trim: {error}", file=sys.stderr)
        return 1
    print(f"plot_trim: {args.png}, {curves} curves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
