#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cell_sizing.py: device sizing sweep of the 6T bit cell
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import snm_butterfly  # noqa: E402

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CELL_NETLIST = ROOT / "build" / "cells" / "bitcell.spice"
DRIVER_NETLIST = ROOT / "build" / "cells" / "wl_driver.spice"
OUT = ROOT / "build" / "sweeps" / "cell_sizing"
TABLE = ROOT / "doc" / "cell_sizing.csv"
PLOT = ROOT / "doc" / "cell_sizing.png"

PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 120

# ============================================================================
# Sizes and corners
# ============================================================================

# Widths and lengths in um. The pull-up length is swept because the PMOS at
# 0.15 um leaks near 3.7 nA at ff and 85 C, above the whole cell budget.
PULL_DOWN = [(0.55, 0.15), (0.64, 0.15), (0.84, 0.15), (1.0, 0.15), (0.84, 0.18)]
PULL_UP = [(0.42, 0.18), (0.42, 0.25), (0.42, 0.35)]
ACCESS = [(0.42, 0.15), (0.52, 0.15), (0.64, 0.15), (0.52, 0.18)]

# name: process, supply V, temperature C, deck parts run there
CORNERS = {
    "tt": ("tt", 1.80, 27, ("transient", "static")),
    "sf": ("sf", 1.62, 85, ("transient", "static")),
    "ss": ("ss", 1.62, -40, ("transient", "static")),
    "fs": ("fs", 1.62, 85, ("static",)),
    "ff85": ("ff", 1.98, 85, ("static",)),
}

# ============================================================================
# Load and timing
# ============================================================================

ROW_CELLS = 16
COLUMN_CELLS = 16
WORD_WIRE_FF = 8.0
BIT_WIRE_FF = 6.0
PRECHARGE_W = 1.0
WRITE_STACK_W = 2.0
SENSE_INPUT_W = 1.0

PRECHARGE_END_NS = 0.2
WRITE_ENABLE_NS = 0.3
ROW_SELECT_NS = 0.4
STOP_NS = 1.3
SPLIT_AFTER_NS = 0.1
CURRENT_WINDOW_NS = (0.2, 0.4)
MAX_STEP_PS = 2

# ============================================================================
# Keep rules
# ============================================================================

MIN_READ_CURRENT_UA = 20.0      # at sf
MAX_LEAKAGE_NA = 0.8            # at ff and 85 C
MAX_WRITE_NS = 0.5              # at tt, sf and ss, half the limit for mismatch
MIN_DISTURB_MARGIN_V = 0.3      # trip point less peak of the 0 node
MIN_NOMINAL_SNM_MV = 230.0      # see below
MIN_SPLIT_MV = 100.0            # at sf, SPLIT_AFTER_NS after the word line

# The first-guess cell lost 113 mV from its nominal lesser lobe at sf to the
# mean less 3 sigma of 40 mismatch samples, so a nominal 230 mV keeps about
# 55 mV above the 60 mV limit.

# The choice keeps half the leakage budget in hand, because mismatch raises
# the mean of an exponential leakage above its nominal value.
CHOICE_LEAKAGE_NA = 0.4


# ============================================================================
# Netlist pieces
# ============================================================================

def kit_models(process):
    """The continuous part of the kit's library section for this process.

    The legacy discrete models of the section are left out because they take
    most of the load time and hold no nfet_01v8 or pfet_01v8.
    """
    text = KIT_LIBRARY.read_text()
    match = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", text, re.M | re.S)
    if not match:
        raise RuntimeError(f"no section {process} in {KIT_LIBRARY}")
    folder = KIT_LIBRARY.parent
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include continuous/"):
            lines.append(f".include {folder / line.split()[1]}")
    return "\n".join(lines)


def sized_cell(size, name="sweep_cell"):
    """The bit cell netlist with the swept sizes in place of the drawn ones."""
    text = CELL_NETLIST.read_text()
    roles = {"XMPL": "pu", "XMPR": "pu", "XMNL": "pd", "XMNR": "pd", "XMAL": "ax", "XMAR": "ax"}
    out = []
    for line in text.splitlines():
        if line.startswith(".subckt bitcell "):
            line = line.replace(".subckt bitcell ", f".subckt {name} ", 1)
        device = line.split()[0] if line.split() else ""
        if device in roles:
            width, length = size[roles[device]]
            line = re.sub(r"\bW=\S+", f"W={width}", line)
            line = re.sub(r"\bL=\S+", f"L={length}", line)
        out.append(line)
    if sum(1 for line in out if line.split() and line.split()[0] in roles) != 6:
        raise RuntimeError("bit cell netlist does not hold the six expected devices")
    return "\n".join(out)


def mos(name, drain, gate, source, body, kind, width, length=0.15):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} {model} W={width} L={length} nf=1 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}")


def support_circuits():
    parts = [
        "* Two-inverter driver for the control edges",
        ".subckt edge_driver in out vdd vss",
        mos("n1", "mid", "in", "vss", "vss", "n", 0.5),
        mos("p1", "mid", "in", "vdd", "vdd", "p", 1.0),
        mos("n2", "out", "mid", "vss", "vss", "n", 2.0),
        mos("p2", "out", "mid", "vdd", "vdd", "p", 4.0),
        ".ends",
        "",
        "* Periphery drains on one bit-line pair",
        "* Precharge and equaliser, write stacks as stand-ins, sense input gates",
        ".subckt periphery bl blb pcb wen dinb din vdd vss",
        mos("pbl", "bl", "pcb", "vdd", "vdd", "p", PRECHARGE_W),
        mos("pblb", "blb", "pcb", "vdd", "vdd", "p", PRECHARGE_W),
        mos("peq", "bl", "pcb", "blb", "vdd", "p", PRECHARGE_W),
        mos("wbl", "bl", "wen", "sbl", "vss", "n", WRITE_STACK_W),
        mos("dbl", "sbl", "dinb", "vss", "vss", "n", WRITE_STACK_W),
        mos("wblb", "blb", "wen", "sblb", "vss", "n", WRITE_STACK_W),
        mos("dblb", "sblb", "din", "vss", "vss", "n", WRITE_STACK_W),
        mos("sbl", "vdd", "bl", "tail", "vss", "n", SENSE_INPUT_W),
        mos("sblb", "vdd", "blb", "tail", "vss", "n", SENSE_INPUT_W),
        mos("stail", "tail", "vss", "vss", "vss", "n", 2 * SENSE_INPUT_W),
        f"cwire_bl bl vss {BIT_WIRE_FF}f",
        f"cwire_blb blb vss {BIT_WIRE_FF}f",
        ".ends",
    ]
    return "\n".join(parts)


def row_and_column(tag, bl, blb, word, pcb, wen, dinb, din, dut_q, column=True):
    """One word-line driver and row, one bit-line pair and column, one cell under test."""
    lines = [
        f"* {tag}: word line, row and column",
        f"xdrv_{tag} an_{tag} 0 {word} vdd 0 wl_driver",
        f"cwire_{tag} {word} 0 {WORD_WIRE_FF}f",
        f"xdut_{tag} {bl} {blb} {word} vdd 0 sweep_cell",
    ]
    ics = [f"v(xdut_{tag}.q)={'{vdd}' if dut_q else 0}", f"v(xdut_{tag}.qb)={0 if dut_q else '{vdd}'}"]
    for index in range(1, ROW_CELLS):
        lines.append(f"xrow_{tag}_{index} vdd vdd {word} vdd 0 sweep_cell")
        high = index % 2 == 0
        ics += [f"v(xrow_{tag}_{index}.q)={'{vdd}' if high else 0}",
                f"v(xrow_{tag}_{index}.qb)={0 if high else '{vdd}'}"]
    if column:
        for index in range(1, COLUMN_CELLS):
            lines.append(f"xcol_{tag}_{index} {bl} {blb} 0 vdd 0 sweep_cell")
            high = index % 2 == 0
            ics += [f"v(xcol_{tag}_{index}.q)={'{vdd}' if high else 0}",
                    f"v(xcol_{tag}_{index}.qb)={0 if high else '{vdd}'}"]
        lines.append(f"xper_{tag} {bl} {blb} {pcb} {wen} {dinb} {din} vdd 0 periphery")
    lines.append(f"xan_{tag} select an_{tag} vdd 0 edge_driver")
    lines += [f".ic {ic}" for ic in ics]
    return "\n".join(lines)


def header(label, corner):
    process, supply, temperature, _ = CORNERS[corner]
    return "\n".join([
        f"* cell sizing {label} at {corner}",
        kit_models(process),
        f".param vdd={supply}",
        f".temp {temperature}",
        ".option num_threads=1",
    ])


def transient_deck(label, size, corner):
    """Read into a floating bit line, read into a held one, and a write of 0 over 1."""
    ns = 1e-9
    pieces = [
        header(label, corner),
        DRIVER_NETLIST.read_text(),
        sized_cell(size),
        support_circuits(),
        "vdd vdd 0 {vdd}",
        "",
        "* Control edges, 50 ps, each through its own driver",
        f"vpcb pcb_in 0 pwl(0 0 {PRECHARGE_END_NS * ns} 0 {PRECHARGE_END_NS * ns + 50e-12} {{vdd}})",
        "xpcb pcb_in pcb vdd 0 edge_driver",
        f"vwen wen_in 0 pwl(0 0 {WRITE_ENABLE_NS * ns} 0 {WRITE_ENABLE_NS * ns + 50e-12} {{vdd}})",
        "xwen wen_in wen vdd 0 edge_driver",
        f"vsel select 0 pwl(0 {{vdd}} {ROW_SELECT_NS * ns} {{vdd}} {ROW_SELECT_NS * ns + 50e-12} 0)",
        "",
        row_and_column("rd", "bl_rd", "blb_rd", "wl_rd", "pcb", "0", "0", "0", dut_q=False),
        "",
        "vheld vdd bl_hd 0",
        "vheldb vdd blb_hd 0",
        row_and_column("hd", "bl_hd", "blb_hd", "wl_hd", "pcb", "0", "0", "0", dut_q=False, column=False),
        "",
        row_and_column("wr", "bl_wr", "blb_wr", "wl_wr", "pcb", "wen", "vdd", "0", dut_q=True),
        "",
        f".tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p",
        ".save v(wl_rd) v(bl_rd) v(blb_rd) v(wl_hd) i(vheld) v(xdut_hd.q) v(wl_wr) v(xdut_wr.q) v(xdut_wr.qb)",
        ".control",
        "run",
        "meas tran t_wl_rd when v(wl_rd)=half_supply rise=1",
        "meas tran t_wl_hd when v(wl_hd)=half_supply rise=1",
        "meas tran t_wl_wr when v(wl_wr)=half_supply rise=1",
        f"let t_split = t_wl_rd + {SPLIT_AFTER_NS}e-9",
        "let difference = v(blb_rd) - v(bl_rd)",
        "meas tran split find difference at=$&t_split",
        f"let t_from = t_wl_hd + {CURRENT_WINDOW_NS[0]}e-9",
        f"let t_to = t_wl_hd + {CURRENT_WINDOW_NS[1]}e-9",
        "meas tran read_current avg i(vheld) from=$&t_from to=$&t_to",
        "meas tran disturb max v(xdut_hd.q) from=$&t_wl_hd to=$&t_to",
        "meas tran t_q when v(xdut_wr.q)=low_level fall=1",
        "meas tran t_qb when v(xdut_wr.qb)=high_level rise=1",
        "echo \"t_wl = $&t_wl_rd\"",
        "echo \"split = $&split\"",
        "echo \"read_current = $&read_current\"",
        "echo \"disturb = $&disturb\"",
        "echo \"write_q = $&t_q\"",
        "echo \"write_qb = $&t_qb\"",
        "echo \"write_wl = $&t_wl_wr\"",
        ".endc",
        ".end",
    ]
    supply = CORNERS[corner][1]
    text = "\n".join(pieces) + "\n"
    for name, value in (("half_supply", 0.5), ("low_level", 0.1), ("high_level", 0.9)):
        text = text.replace(name, f"{value * supply:.4f}")
    return text


def static_deck(label, size, corner):
    """Leakage of a cell holding data, then read and hold butterflies."""
    supply = CORNERS[corner][1]
    pieces = [
        header(label, corner),
        sized_cell(size),
        "",
        "* Leakage: word line low, bit lines at the precharge level",
        "vleak_cell leak_vdd 0 {vdd}",
        "vleak_bit leak_bit 0 {vdd}",
        "xleak leak_bit leak_bit 0 leak_vdd 0 sweep_cell",
        ".ic v(xleak.q)=0 v(xleak.qb)={vdd}",
        "",
        "* Butterfly cell, storage nodes forced through switched resistors",
        "vdd vdd 0 {vdd}",
        "vwl wl 0 {vdd}",
        "xcell vdd vdd wl vdd 0 sweep_cell",
        "vq force_q 0 0",
        "rq force_q xcell.q 1e13",
        "vqb force_qb 0 0",
        "rqb force_qb xcell.qb 1e13",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "tran 10p 1n 0 20p",
        "meas tran leak_cell avg i(vleak_cell) from=0.5n to=1n",
        "meas tran leak_bit avg i(vleak_bit) from=0.5n to=1n",
        "let leakage = -(leak_cell + leak_bit)",
        "echo \"leakage = $&leakage\"",
        "alter rq = 1e-3",
        "alter rqb = 1e13",
        f"dc vq 0 {supply} 2m",
        "wrdata read_forward.dat v(xcell.q) v(xcell.qb)",
        "alter rq = 1e13",
        "alter rqb = 1e-3",
        f"dc vqb 0 {supply} 2m",
        "wrdata read_reverse.dat v(xcell.q) v(xcell.qb)",
        "alter vwl dc = 0",
        "alter rq = 1e-3",
        "alter rqb = 1e13",
        f"dc vq 0 {supply} 2m",
        "wrdata hold_forward.dat v(xcell.q) v(xcell.qb)",
        ".endc",
        ".end",
    ]
    return "\n".join(pieces) + "\n"


# ============================================================================
# Runs
# ============================================================================

def size_label(size):
    return "_".join(f"{role}{w:g}x{l:g}" for role, (w, l) in sorted(size.items()))


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(RUN_TIMEOUT_S, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = (folder / f"{name}.log").read_text()
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", output, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return values, cpu, process.returncode


def diagonal_crossing(q, qb):
    """Input voltage where a falling transfer curve meets QB = Q."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    if q.size < 2 or q.shape != qb.shape or not np.all(np.isfinite(qb - q)):
        raise ValueError("transfer curve empty or not finite")
    crossing = np.nonzero(np.diff(np.sign(qb - q)))[0]
    if crossing.size == 0:
        raise ValueError("transfer curve never crosses the diagonal")
    i = crossing[0]
    d0, d1 = qb[i] - q[i], qb[i + 1] - q[i + 1]
    return float(q[i] + (q[i + 1] - q[i]) * d0 / (d0 - d1))


def trip_point(folder):
    q, qb = snm_butterfly.read_columns(folder / "hold_forward.dat", ("v(xcell.q)", "v(xcell.qb)"))
    return diagonal_crossing(q, qb)


def write_time_ns(values):
    """Word line at 50% to the later of Q within 10% of ground and QB within 10% of the supply."""
    ends = [values.get("write_q"), values.get("write_qb")]
    if None in ends or values.get("write_wl") is None:
        return math.inf
    return (max(ends) - values["write_wl"]) * 1e9


def evaluate(size, corner):
    label = size_label(size)
    folder = OUT / label / corner
    row = {"label": label, "corner": corner, "cpu_s": 0.0}
    parts = CORNERS[corner][3]
    supply = CORNERS[corner][1]
    if "transient" in parts:
        values, cpu, code = run_deck(folder, "transient", transient_deck(label, size, corner))
        row["cpu_s"] += cpu
        if code == 0 and "t_wl" in values:
            row["read_current_ua"] = values.get("read_current", math.nan) * 1e6
            row["split_mv"] = values.get("split", math.nan) * 1e3
            row["disturb_v"] = values.get("disturb", math.nan)
            row["write_ns"] = write_time_ns(values)
        else:
            row["error"] = f"transient exit {code}"
    if "static" in parts:
        values, cpu, code = run_deck(folder, "static", static_deck(label, size, corner))
        row["cpu_s"] += cpu
        try:
            if code != 0:
                raise ValueError(f"static exit {code}")
            nodes = ("v(xcell.q)", "v(xcell.qb)")
            q_read, qb_read = snm_butterfly.read_columns(folder / "read_forward.dat", nodes)
            q_back, qb_back = snm_butterfly.read_columns(folder / "read_reverse.dat", nodes)
            low, high = snm_butterfly.lobes(q_read, qb_read, qb_back, q_back)
            row["snm_mv"] = min(low, high) * 1e3
            row["trip_v"] = trip_point(folder)
            row["leakage_na"] = values["leakage"] * 1e9
        except (OSError, ValueError, KeyError) as error:
            row["error"] = f"static: {error}"
    if "disturb_v" in row and "trip_v" in row:
        row["disturb_margin_v"] = row["trip_v"] - row["disturb_v"]
    row["supply_v"] = supply
    return size, row


def size_list():
    sizes = []
    for (pd, pu, ax) in itertools.product(PULL_DOWN, PULL_UP, ACCESS):
        sizes.append({"pd": pd, "pu": pu, "ax": ax})
    return sizes


# ============================================================================
# Table, choice and plot
# ============================================================================

def gate_area(size):
    return 2 * sum(width * length for width, length in size.values())


def greatest(values):
    """Largest value, or NaN when any is missing, so that a lost corner never passes."""
    values = list(values)
    return math.nan if any(math.isnan(value) for value in values) else max(values)


def least(values):
    values = list(values)
    return math.nan if any(math.isnan(value) for value in values) else min(values)


def summarize(size, rows):
    """One line a size: the worst figure of each kind over the corners."""
    by_corner = {row["corner"]: row for row in rows}

    def pick(corner, key):
        return by_corner.get(corner, {}).get(key, math.nan)

    line = {
        "pd_w": size["pd"][0], "pd_l": size["pd"][1],
        "pu_w": size["pu"][0], "pu_l": size["pu"][1],
        "ax_w": size["ax"][0], "ax_l": size["ax"][1],
        "gate_area_um2": gate_area(size),
        "read_ua_tt": pick("tt", "read_current_ua"),
        "read_ua_sf": pick("sf", "read_current_ua"),
        "split_mv_sf": pick("sf", "split_mv"),
        "write_ns_worst": greatest(pick(c, "write_ns") for c in ("tt", "sf", "ss")),
        "disturb_margin_v": least(pick(c, "disturb_margin_v") for c in ("tt", "sf", "ss")),
        "snm_mv_worst": least(pick(c, "snm_mv") for c in ("tt", "sf", "ss", "fs", "ff85")),
        "leakage_na_ff85": pick("ff85", "leakage_na"),
    }
    errors = [row["error"] for row in rows if "error" in row]
    checks = {
        "read": line["read_ua_sf"] >= MIN_READ_CURRENT_UA,
        "split": line["split_mv_sf"] >= MIN_SPLIT_MV,
        "write": line["write_ns_worst"] <= MAX_WRITE_NS,
        "disturb": line["disturb_margin_v"] >= MIN_DISTURB_MARGIN_V,
        "snm": line["snm_mv_worst"] >= MIN_NOMINAL_SNM_MV,
        "leakage": line["leakage_na_ff85"] <= MAX_LEAKAGE_NA,
    }
    failed = [name for name, ok in checks.items() if not ok]
    if errors:
        failed.append("error")
    line["kept"] = not failed
    line["fails"] = " ".join(failed)
    return line


def choose(lines):
    """Least gate area among kept sizes with leakage in hand, then the larger noise margin."""
    kept = [line for line in lines if line["kept"] and line["leakage_na_ff85"] <= CHOICE_LEAKAGE_NA]
    if not kept:
        return None
    return min(kept, key=lambda line: (round(line["gate_area_um2"], 4), -line["snm_mv_worst"]))


def write_table(lines, chosen, path):
    columns = list(lines[0].keys()) + ["chosen"]
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by sweeps/cell_sizing.py. Widths and lengths in um.\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for line in lines:
            values = []
            for key in columns[:-1]:
                value = line[key]
                values.append(f"{value:.4g}" if isinstance(value, float) else value)
            values.append("yes" if line is chosen else "")
            writer.writerow(values)


def plot(lines, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    groups = (
        ("rejected", "x", lambda line: not line["kept"]),
        ("kept", "o", lambda line: line["kept"] and line["leakage_na_ff85"] <= CHOICE_LEAKAGE_NA),
        (f"kept, leakage over {CHOICE_LEAKAGE_NA} nA", "s",
         lambda line: line["kept"] and line["leakage_na_ff85"] > CHOICE_LEAKAGE_NA),
    )
    for label, marker, member in groups:
        points = [line for line in lines if member(line)]
        axis.scatter([line["read_ua_sf"] for line in points],
                     [line["snm_mv_worst"] for line in points],
                     marker=marker, label=label, s=20)
    if chosen:
        axis.scatter([chosen["read_ua_sf"]], [chosen["snm_mv_worst"]], s=120,
                     facecolors="none", edgecolors="red", label="chosen")
    axis.axhline(MIN_NOMINAL_SNM_MV, color="gray", linestyle=":")
    axis.set_xlabel("read current at sf, 1.62 V, 85 C (uA)")
    axis.set_ylabel("read SNM, worst corner, no mismatch (mV)")
    axis.set_title("Bit-cell sizing sweep")
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def simulate(sizes):
    jobs = [(index, corner) for index in range(len(sizes)) for corner in CORNERS]
    rows = {index: [] for index in range(len(sizes))}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(evaluate, sizes[index], corner): index for index, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            _, row = future.result()
            rows[futures[future]].append(row)

    OUT.mkdir(parents=True, exist_ok=True)
    every = [row for index in rows for row in rows[index]]
    keys = sorted({key for row in every for key in row})
    with open(OUT / "runs.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(every)
    return rows


def load_runs(sizes):
    with open(OUT / "runs.csv", newline="") as handle:
        records = list(csv.DictReader(handle))
    rows = {}
    for index, size in enumerate(sizes):
        label = size_label(size)
        found = []
        for record in records:
            if record["label"] != label:
                continue
            row = {}
            for key, value in record.items():
                if value == "":
                    continue
                try:
                    row[key] = float(value)
                except ValueError:
                    row[key] = value
            found.append(row)
        if len(found) != len(CORNERS):
            raise RuntimeError(f"runs.csv holds {len(found)} corners of {label}")
        rows[index] = found
    return rows


def main():
    parser = argparse.ArgumentParser(description="Bit-cell sizing sweep")
    parser.add_argument("--limit", type=int, default=None, help="first N sizes only")
    parser.add_argument("--from-runs", action="store_true",
                        help="tabulate the runs.csv of an earlier sweep, simulate nothing")
    args = parser.parse_args()

    for netlist in (CELL_NETLIST, DRIVER_NETLIST):
        if not netlist.exists():
            print(f"cell_sizing: {netlist} missing, run make cells", file=sys.stderr)
            return 1

    sizes = size_list()[: args.limit]
    started = time.time()
    if args.from_runs:
        rows = load_runs(sizes)
    else:
        rows = simulate(sizes)
    every = [row for index in rows for row in rows[index]]

    lines = [summarize(sizes[index], rows[index]) for index in range(len(sizes))]
    chosen = choose(lines)
    write_table(lines, chosen, OUT / "summary.csv")
    if args.limit is None:
        write_table(lines, chosen, TABLE)
        plot(lines, chosen, PLOT)

    cpu = sum(row["cpu_s"] for row in every)
    print(f"runs = {len(every)}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"kept = {sum(line['kept'] for line in lines)}")
    if chosen is None:
        print("cell_sizing: no size met every rule", file=sys.stderr)
        return 1
    for key in ("pd_w", "pd_l", "pu_w", "pu_l", "ax_w", "ax_l", "read_ua_tt", "read_ua_sf",
                "split_mv_sf", "write_ns_worst", "disturb_margin_v", "snm_mv_worst", "leakage_na_ff85"):
        print(f"{key} = {chosen[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
