#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: read-failure model from block runs at one corner
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "scripts"))

import error_model  # noqa: E402
import macro_deck  # noqa: E402
import pattern  # noqa: E402
import sense_decision  # noqa: E402
from command_bench import BenchError, environment, simulate  # noqa: E402
from spice_netlist import Netlist, NetlistError, node, size  # noqa: E402

SUPPLIES = (1.62, 1.80, 1.98)
CODES = error_model.CODES
COLUMNS = error_model.COLUMNS

# The macro run for model_agreement costs about a minute, so it runs
# only where the row is judged.
AGREEMENT_CORNERS = ("tt",)

# Mismatch seeds of the offset draws, apart from signoff's own samples
OFFSET_DRAW_SEEDS = tuple(range(7001, 7017))

# Integration window of the sense amplifier, for the noise bandwidth
INTEGRATION_PS = 100.0
NOISE_SPOT_HZ = 1e8

# Word line above this share of the supply: the cells' current is settled
WORD_LINE_UP = 0.9

# Blocks and their cells
MACRO = "segmora"
COLUMN = "sram_column_sch"
DRAWN = "sram_column"
TIMING_BLOCKS = ("ctrl", "row_decoder", "se_timer")
ROW_ENABLE = "ROWEN"
WORD_LINE = "WL0"


def read_wrdata(path, scale="time"):
    if not path.exists():
        raise BenchError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[0] != scale:
        raise BenchError(f"{path}: no '{scale}' header")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: not a number") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(names):
        raise BenchError(f"{path}: garbled table")
    return {name: table[:, k] for k, name in enumerate(names)}


def vector(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise BenchError(f"no vector {name} in the data") from None


def tag(vdd, temp):
    return f"{vdd:.2f}".replace(".", "v") + f"_{temp:g}c".replace("-", "m")


def condition_lines(vdd, temp):
    return [f"alterparam vdd = {vdd}", "reset", f"option temp={temp}"]


# ----------------------------------------------------------------------------
# Circuit: ports, instances and loads, all from the netlists
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Circuit:
    blocks: Netlist      # the block files over the signoff netlist's cells
    simulated: Netlist   # the signoff netlist alone, as ngspice runs it
    netlist: str


def circuit(netlist):
    texts = [(ROOT / "spice" / f"{name}.spice").read_text() for name in macro_deck.BLOCK_FILES]
    signoff = pathlib.Path(netlist).read_text()
    return Circuit(Netlist(*texts, signoff), Netlist(signoff), str(netlist))


def drawn_is_extracted(design):
    return design.simulated.is_flat(DRAWN)


def macro_nets(design):
    """Deck net of every net of the macro: its own name, supplies and data tied."""
    nets = {net: net for net in design.blocks.nets(MACRO)}
    nets.update({"vdd": "vdd_m", "vss": "0"})
    for pin in macro_deck.INPUT_PINS:
        if re.fullmatch(r"D\d+", pin):
            nets[pin.lower()] = "data"
    return nets


def columns(design):
    parts = design.blocks.instances(MACRO, COLUMN) + design.blocks.instances(MACRO, DRAWN)
    if len(parts) != COLUMNS:
        raise BenchError(f"{MACRO} holds {len(parts)} columns, expected {COLUMNS}")
    return parts


def line_load(design, port):
    """Wire capacitance (F) of a line that crosses the array: every column's
    share, as the schematic column carries it, and the macro's own."""
    nets = {design.blocks.connection(part, port).lower() for part in columns(design)}
    if len(nets) != 1:
        raise BenchError(f"column port {port} is on {len(nets)} nets of {MACRO}, expected one line")
    share = design.blocks.capacitance(COLUMN, port)
    if not share > 0:
        raise BenchError(f"{COLUMN} carries no wire on {port}")
    return COLUMNS * share + design.blocks.capacitance(MACRO, nets.pop())


def sense_wire(design, name):
    """The drawn wire on the sense amplifier's own nets, as the schematic
    column carries it, put on instance `name`."""
    prefix = design.blocks.instance(COLUMN, of=sense_decision.SENSE_AMP).name.lower() + "."
    lines = []
    for part in design.blocks.cell(COLUMN).elements:
        if part.name[0].lower() != "c":
            continue
        inner = [net for net in part.nets if net.lower().startswith(prefix)]
        other = [net for net in part.nets if net not in inner]
        if len(inner) == 1 and other[0].lower() in ("vss", "0"):
            net = inner[0][len(prefix):]
            lines.append(f"c{name}_{net} {name}.{net} 0 {part.value:.4g}")
    if not lines:
        raise BenchError(f"{COLUMN} carries no wire on its sense amplifier's nets")
    return lines


def row_gates(design, nets):
    """The decoder's own row gate and word-line driver of word line 0, the
    row enable on the gate's input and every other input high."""
    decoder = "row_decoder"
    driver = design.blocks.instance(decoder, touching=WORD_LINE)
    supplies = {"vdd", "vss"}
    inner = [net for net in driver.nets if net.lower() not in supplies | {WORD_LINE.lower()}]
    if len(inner) != 1:
        raise BenchError(f"the driver of {WORD_LINE} has {len(inner)} inputs, expected 1")
    gates = [part for part in design.blocks.instances(decoder)
             if part is not driver and inner[0].lower() in (net.lower() for net in part.nets)]
    if len(gates) != 1:
        raise BenchError(f"{len(gates)} gates drive the input of {WORD_LINE}'s driver, expected 1")
    gate = gates[0]
    if ROW_ENABLE.lower() not in (net.lower() for net in gate.nets):
        raise BenchError(f"the row gate of {WORD_LINE} does not take {ROW_ENABLE}")

    mapping = {net.lower(): nets["vdd"] for net in gate.nets}
    mapping.update({inner[0].lower(): "sel0n", ROW_ENABLE.lower(): nets[ROW_ENABLE.lower()],
                    "vss": nets["vss"], WORD_LINE.lower(): nets[WORD_LINE.lower()]})
    return [design.blocks.copy(gate, mapping, "xrowgate"), design.blocks.copy(driver, mapping, "xrowdrv")]


def storage_nodes(design):
    """Nets of the bit cell behind its BL and BLB access devices."""
    found = []
    for line in ("BL", "BLB"):
        for device in design.blocks.devices("bitcell", r"x\w+"):
            drain, gate, source = (net.lower() for net in device.nets[:3])
            if gate == "wl" and line.lower() in (drain, source):
                found.append(source if drain == line.lower() else drain)
                break
        else:
            raise BenchError(f"bitcell: no access device from WL to {line}")
    return found


def cell_presets(name, value, nodes, vdd="{vdd}"):
    """.ic of one cell by its instance path; value is what its BL side holds."""
    high, low = (vdd, "0") if value else ("0", vdd)
    return f".ic v({name}.{nodes[0]})={high} v({name}.{nodes[1]})={low}"


def sense_inputs(design):
    """Gate nets of the sense amplifier's input units, BL side then BLB side."""
    found = []
    for side in ("L", "R"):
        units = design.blocks.devices(sense_decision.SENSE_AMP, rf"xmin{side}\d+")
        gates = {unit.nets[1].lower() for unit in units}
        if not units or len(gates) != 1:
            raise BenchError(f"sense_amp: input units XMIN{side} have {len(gates)} gate nets")
        found.append(gates.pop())
    if len(design.blocks.devices(sense_decision.SENSE_AMP, r"xminl\d+")) != len(
            design.blocks.devices(sense_decision.SENSE_AMP, r"xminr\d+")):
        raise BenchError("sense_amp: input units of the two sides differ")
    return found


def input_devices(netlist):
    """Width and length of the sense amplifier's tail and input units, from the netlist."""
    cells = Netlist(pathlib.Path(netlist).read_text())
    _, tail_w, tail_l = sense_decision.tail(cells)
    left = cells.devices(sense_decision.SENSE_AMP, r"xminl\d+")
    right = cells.devices(sense_decision.SENSE_AMP, r"xminr\d+")
    if not left or len(left) != len(right):
        raise BenchError(f"{netlist}: input units of the two sides differ")
    return (tail_w, tail_l), size(left[0]), len(left)


# ----------------------------------------------------------------------------
# Decoder and timer: d(c) at every code
# ----------------------------------------------------------------------------

# Each run starts from an operating point, and a read stops once SE is past
# half the supply, where every measure has what it needs.
CLK_RISE_NS = 0.5
TIMING_STOP_NS = 4.0
TIMING_STEP_PS = 10
SE_STOP = 0.6


def timing_deck(design, header, conditions):
    nets = macro_nets(design)
    lines = ["* model: decoder and timer, SE on sixteen sense amplifiers, at every code", "",
             f".include {header}", f".include {design.netlist}"]
    lines += [f".include {ROOT}/spice/{name}.spice" for name in TIMING_BLOCKS]
    lines += ["", ".option klu noinit", "vmacro vdd_m 0 {vdd}", "vbench vdd_b 0 {vdd}", "",
              "* one CLK edge; a read of word 0",
              f"vclk clk_s 0 pwl(0 0 {CLK_RISE_NS}n 0 {CLK_RISE_NS + 0.1}n {{vdd}})",
              "xbclk clk_s 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__buf_8"]
    static = {pin.lower(): ("{vdd}" if pin == "CE" else "0") for pin in macro_deck.INPUT_PINS
              if nets.get(pin.lower()) != "data"}
    static.update({f"trim{bit}": "0" for bit in range(3)})
    for name, level in static.items():
        lines += [f"v{name} {name}_s 0 {level}", f"xb{name} {name}_s 0 0 vdd_b vdd_b {name} sky130_fd_sc_hd__buf_2"]
    lines.append("vdata data 0 0")

    lines += ["", "* control, decoder and timer as the macro connects them"]
    lines += [design.blocks.copy(design.blocks.instance(MACRO, of=block), nets) for block in TIMING_BLOCKS]

    nodes = storage_nodes(design)
    se, pcb, word_line = nets["se"], nets["pcb"], nets[WORD_LINE.lower()]
    lines += ["", "* the sixteen columns' sense amplifiers, precharge and cells of word 0"]
    for column in range(COLUMNS):
        lines.append(design.blocks.line(f"xsense{column}", "sense_amp", {
            "BL": "vdd_m", "BLB": "vdd_m", "SE": se, "SAQ": f"saq{column}", "SAQB": f"saqb{column}",
            "VDD": "vdd_m", "VSS": "0"}))
        lines += sense_wire(design, f"xsense{column}")
        lines.append(design.blocks.line(f"xpre{column}", "precharge",
                                        {"BL": "vdd_m", "BLB": "vdd_m", "PCB": pcb, "VDD": "vdd_m"}))
        lines.append(design.blocks.line(f"xcell{column}", "bitcell", {
            "BL": "vdd_m", "BLB": "vdd_m", "WL": word_line, "VDD": "vdd_m", "VSS": "0"}))
    lines += [cell_presets(f"xcell{column}", 1, nodes) for column in range(COLUMNS)]

    lines += ["", "* wire of the lines across the array",
              f"cwire_se {se} 0 {line_load(design, 'SE'):.4g}",
              f"cwire_pcb {pcb} 0 {line_load(design, 'PCB'):.4g}",
              f"cwire_wl {word_line} 0 {line_load(design, WORD_LINE):.4g}", ""]
    lines += sense_decision.replica_lines(design.blocks, se, "vdd_b")

    saves = [f"v({word_line})", f"v({se})", f"v({nets[ROW_ENABLE.lower()]})", *sense_decision.CURRENTS]
    lines += ["", ".control", "save " + " ".join(saves), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7"]
    for index, (vdd, temp) in enumerate(conditions):
        lines += condition_lines(vdd, temp) + ["let supply = @vmacro[dc]"]
        for code in range(CODES):
            levels = [(code >> bit & 1) for bit in range(3)]
            lines += [f"alter vtrim{bit} dc = $&supply" if level else f"alter vtrim{bit} dc = 0"
                      for bit, level in enumerate(levels)]
            lines += [f"stop when v({se}) > {SE_STOP * vdd:.4f}",
                      f"tran 5p {TIMING_STOP_NS}n {CLK_RISE_NS - 0.2}n {TIMING_STEP_PS}p", "delete all",
                      f"wrdata timing_{index}_{code}.dat " + " ".join(saves), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def row_enable_edge(time, values, vdd):
    """Points of a rising edge from 1% to 99% of the supply, times from its start."""
    start = error_model.crossing(time, values, 0.01 * vdd, after=CLK_RISE_NS * 1e-9, name="row enable")
    stop = error_model.crossing(time, values, 0.99 * vdd, after=start, name="row enable")
    inside = (time > start) & (time < stop)
    points = [(0.0, 0.01 * vdd)] + [(t - start, v) for t, v in zip(time[inside], values[inside])]
    points.append((stop - start, 0.99 * vdd))
    return points


def rise_ps(time, values, vdd, after):
    low = error_model.crossing(time, values, 0.1 * vdd, after=after, name="word line")
    high = error_model.crossing(time, values, 0.9 * vdd, after=low, name="word line")
    return (high - low) * 1e12


def timing_figures(runs, names, vdd):
    """d(c) and the word line's edges from the runs at codes 0 to 7 of one condition.

    names gives the vectors of the word line, SE and the row enable.
    """
    after = CLK_RISE_NS * 1e-9
    decisions, rows, held = [], {}, []
    for code, data in enumerate(runs):
        time, row = vector(data, "time"), vector(data, names["word_line"])
        current, reference = (vector(data, name) for name in sense_decision.CURRENTS)
        decisions.append(sense_decision.decision_instant(time, vector(data, names["se"]), current, reference,
                                                         vdd, after=after))
        held.append(float(np.interp(decisions[-1], time, row)) / float(np.max(row)))
        if np.max(row) > vdd / 2:
            rows[code] = error_model.crossing(time, row, vdd / 2, after=after, name=f"word line at code {code}")

    # The row rises the same way at every code, but CUT may end it before
    # half the supply at low codes, so the last code's edge serves all.
    last = CODES - 1
    if len(runs) != CODES or last not in rows:
        raise BenchError(f"word line never reached half the supply at code {last}")
    time = vector(runs[last], "time")
    return {
        "delays": [(instant - rows[last]) * 1e12 for instant in decisions],
        "wl_spread_ps": max(abs(instant - rows[last]) for instant in rows.values()) * 1e12,
        "wl_at_decision": held,
        "wl_rise_ps": rise_ps(time, vector(runs[last], names["word_line"]), vdd, after),
        "row_enable": row_enable_edge(time, vector(runs[last], names["row_enable"]), vdd),
    }


def timing(workdir, design, header, conditions):
    run("timing", timing_deck(design, header, conditions), workdir)
    nets = macro_nets(design)
    names = {key: f"v({nets[net]})" for key, net in
             (("word_line", WORD_LINE.lower()), ("se", "se"), ("row_enable", ROW_ENABLE.lower()))}
    results = []
    for index, (vdd, temp) in enumerate(conditions):
        runs = [read_wrdata(workdir / f"timing_{index}_{code}.dat") for code in range(CODES)]
        try:
            results.append({"vdd": vdd, "temp": temp, **timing_figures(runs, names, vdd)})
        except (BenchError, error_model.ModelError) as error:
            raise BenchError(f"decoder and timer at {vdd} V {temp} C: {error}") from None
    return results


# ----------------------------------------------------------------------------
# Column read: S, t0 and the quadratic start
# ----------------------------------------------------------------------------

PCB_RISE_NS = 0.4
ROW_START_NS = 0.8
COLUMN_STOP_NS = 1.8
COLUMN_STEP_PS = 2
FIT_MARGIN_PS = 30.0


def column_nets():
    nets = {"BL": "bl", "BLB": "blb", "PCB": "pcb", "WEN": "0", "DIN": "0", "SE": "0",
            "SAQ": "saq", "SAQB": "saqb", "VDD": "vdd_m", "VSS": "0"}
    nets.update({f"WL{row}": "0" for row in range(1, pattern.WORDS)})
    nets[WORD_LINE] = "wl0"
    return nets


def column_probes(design):
    """Deck names of the column's bit lines and sense inputs, BL side first."""
    nets = column_nets()
    sense = design.blocks.instance(COLUMN, of=sense_decision.SENSE_AMP)
    probes = []
    for net in sense_inputs(design):
        if design.blocks.is_port(sense_decision.SENSE_AMP, net):
            net = design.blocks.connection(sense, net)
            probes.append(nets[net.upper()] if design.blocks.is_port(COLUMN, net) else node(
                design.blocks, [("xcol", COLUMN)], net))
        else:
            probes.append(node(design.blocks, [("xcol", COLUMN), (sense.name, sense.cell)], net))
    return ["bl", "blb"] + probes


def column_deck(design, header, vdd, temp, edge):
    nets = {"vdd": "vdd_m", "vss": "0", ROW_ENABLE.lower(): "rowen", WORD_LINE.lower(): "wl0"}
    nodes = storage_nodes(design)
    ramp = " ".join(f"{(ROW_START_NS * 1e-9 + t) * 1e12:.3f}p {v:.5f}" for t, v in edge)
    lines = [f"* model: column read on word line 0, {vdd} V, {temp} C", "",
             f".include {header}", f".include {design.netlist}", f".include {ROOT}/spice/{COLUMN}.spice",
             "", ".option klu", "vmacro vdd_m 0 {vdd}", "",
             "* precharge ends, then the row enable rises as in the decoder and timer run",
             f"vpcb pcb 0 pwl(0 0 {PCB_RISE_NS}n 0 {PCB_RISE_NS + 0.1}n {{vdd}})",
             f"vrowen rowen 0 pwl(0 0 {ramp} {COLUMN_STOP_NS}n {edge[-1][1]:.5f})", ""]
    lines += row_gates(design, nets)
    lines += ["", "* the column read, SE low", design.blocks.line("xcol", COLUMN, column_nets()), "",
              "* the other fifteen columns' cells and wire on word line 0"]
    lines += [design.blocks.line(f"xcell{column}", "bitcell", {
        "BL": "vdd_m", "BLB": "vdd_m", "WL": "wl0", "VDD": "vdd_m", "VSS": "0"}) for column in range(1, COLUMNS)]
    share = design.blocks.capacitance(COLUMN, WORD_LINE)
    load = line_load(design, WORD_LINE) - share
    lines.append(f"cwire_wl wl0 0 {load:.4g}")

    # Word 0 holds 0 on its BL side, every other cell 1, so that their access
    # leakage works against the read.
    rows = {design.blocks.connection(part, "WL").upper(): part.name
            for part in design.blocks.instances(COLUMN, "bitcell")}
    lines += ["", "* presets"]
    for row in range(pattern.WORDS):
        name = rows.get(f"WL{row}")
        if name is None:
            raise BenchError(f"{COLUMN} has no cell on WL{row}")
        lines.append(cell_presets(f"xcol.{name}", 0 if row == 0 else 1, nodes))
    lines += [cell_presets(f"xcell{column}", 1, nodes) for column in range(1, COLUMNS)]

    saves = [f"v({name})" for name in ["wl0"] + column_probes(design)]
    lines += ["", ".control", "save " + " ".join(saves), "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7"] + condition_lines(vdd, temp)
    lines += [f"tran 1p {COLUMN_STOP_NS}n 0 {COLUMN_STEP_PS}p", "wrdata column.dat " + " ".join(saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def column_split(data, probes, vdd, delays):
    """Split model of one column read at the sense inputs, its fit error, the
    split before the row rises and the word line's edge."""
    time = vector(data, "time")
    word_line = vector(data, "v(wl0)")
    bl, blb, left, right = (vector(data, f"v({probe})") for probe in probes)

    # The cell holds 0 on its BL side, so both splits must come out positive.
    lines, inputs = blb[-1] - bl[-1], right[-1] - left[-1]
    if not (lines > 0 and inputs > 0):
        raise BenchError(f"split of the wrong sign, {1000 * lines:.1f} mV on the bit lines, "
                         f"{1000 * inputs:.1f} mV at the inputs")

    # The split that PCB's coupling leaves before the row rises is taken out
    # of the fit and printed, because the model starts the split from zero.
    after = ROW_START_NS * 1e-9
    inputs = (right - left) * 1000
    before = error_model.value_at(time, inputs, after, name="split")

    # The fit spans every code's decision and the word line's whole rise
    t_half = error_model.crossing(time, word_line, vdd / 2, after=after, name="word line")
    t_up = error_model.crossing(time, word_line, WORD_LINE_UP * vdd, after=t_half, name="word line")
    stop = max(max(delays), (t_up - t_half) * 1e12) + FIT_MARGIN_PS
    split, rms = error_model.fit_split((time - t_half) * 1e12, inputs - before, stop)
    return {"split": split, "fit_rms": rms, "before_mv": before,
            "column_rise_ps": rise_ps(time, word_line, vdd, after)}


def column_read(workdir, design, header, condition):
    vdd, temp = condition["vdd"], condition["temp"]
    name = f"column_{tag(vdd, temp)}"
    deck = column_deck(design, header, vdd, temp, condition["row_enable"])
    run(name, deck.replace("column.dat", f"{name}.dat"), workdir)
    try:
        return column_split(read_wrdata(workdir / f"{name}.dat"), column_probes(design), vdd, condition["delays"])
    except (BenchError, error_model.ModelError) as error:
        raise BenchError(f"column read at {vdd} V {temp} C: {error}") from None


# ----------------------------------------------------------------------------
# Macro run on the drawn column, for model_agreement
# ----------------------------------------------------------------------------

# A single read ends well inside a 4 ns cycle at tt; the run stops once SE
# is past SE_STOP of the supply.
AGREEMENT_CYCLE_NS = 4.0
AGREEMENT_STEP_PS = 20


def insert_before(text, pattern_text, lines):
    """Lines put ahead of the one line that matches; none or several fail."""
    found = [k for k, line in enumerate(text.split("\n")) if re.match(pattern_text, line)]
    if len(found) != 1:
        raise BenchError(f"the macro deck has {len(found)} lines matching '{pattern_text}', expected 1")
    rows = text.split("\n")
    return "\n".join(rows[:found[0]] + lines + rows[found[0]:])


def agreement_probes(design):
    """Deck names of the macro's word line 0, SE, and the drawn column's bit lines and sense inputs."""
    drawn = design.blocks.instance(MACRO, of=DRAWN)
    if drawn.name.lower() != f"xcol{pattern.BITS - 1}":
        raise BenchError(f"the drawn column is {drawn.name}, but the preset takes bit {pattern.BITS - 1} as drawn")
    sense = design.blocks.instance(DRAWN, of=sense_decision.SENSE_AMP)
    extraction = (DRAWN, design.simulated) if drawn_is_extracted(design) else None
    top = [("xdut", MACRO)]
    column = top + [(drawn.name, DRAWN)]
    probes = {
        "word_line": node(design.blocks, top, WORD_LINE),
        "se": node(design.blocks, top, design.blocks.connection(drawn, "SE")),
        "bl": node(design.blocks, column, "BL", extraction),
        "blb": node(design.blocks, column, "BLB", extraction),
    }
    for side, net in zip(("left", "right"), sense_inputs(design)):
        probes[side] = node(design.blocks, column + [(sense.name, sense.cell)], net, extraction)
    return probes


def agreement_deck(design, header, code, vdd):
    probes = agreement_probes(design)
    includes = [design.netlist] + [str(ROOT / "spice" / f"{name}.spice") for name in macro_deck.BLOCK_FILES
                                   if name != DRAWN]

    # Word 0 reads 0 on every column, every other cell holds 1
    preset = {0: 0}
    preset.update({word: pattern.MASK for word in range(1, pattern.WORDS)})
    saves = [f"v({probes[name]})" for name in ("word_line", "se", "bl", "blb", "left", "right")]
    saves += list(sense_decision.CURRENTS)
    text = macro_deck.deck(f"model: word 0 read at TRIM {code}, for model_agreement",
                           [pattern.Access(False, 0, 0)], code, saves, f"agreement_code{code}.dat", preset=preset,
                           header=[header], includes=includes, max_step_ps=AGREEMENT_STEP_PS,
                           cycle_ns=AGREEMENT_CYCLE_NS, drawn=drawn_is_extracted(design), options=["noinit"])
    text = insert_before(text, r"\.tran\s", sense_decision.replica_lines(design.blocks, probes["se"], "vdd_b") + [""])
    text = insert_before(text, r"run\s*$", [f"stop when v({probes['se']}) > {SE_STOP * vdd:.4f}"])
    return text, probes


def agreement_figures(data, probes, vdd):
    """Split at the drawn column's sense inputs at the decision instant and
    on its bit lines, mV, and the decision's delay from word line 0 at half
    the supply, ps, when the word line gets there."""
    time = vector(data, "time")
    after = pattern.rise_time(0, AGREEMENT_CYCLE_NS) * 1e-9
    current, reference = (vector(data, name) for name in sense_decision.CURRENTS)
    instant = sense_decision.decision_instant(time, vector(data, f"v({probes['se']})"), current, reference,
                                              vdd, after=after)
    left, right, bl, blb = (sense_decision.value_at(time, vector(data, f"v({probes[name]})"), instant, name)
                            for name in ("left", "right", "bl", "blb"))
    figures = {"split": (right - left) * 1000, "bit_lines": (blb - bl) * 1000}
    word_line = vector(data, f"v({probes['word_line']})")
    if np.max(word_line[time >= after]) > vdd / 2:
        t_half = error_model.crossing(time, word_line, vdd / 2, after=after, name="word line")
        figures["delay"] = (instant - t_half) * 1e12
    return figures


def agreement(workdir, design, header, code, vdd):
    text, probes = agreement_deck(design, header, code, vdd)
    run(f"agreement_code{code}", text, workdir)
    return agreement_figures(read_wrdata(workdir / f"agreement_code{code}.dat"), probes, vdd)


# ----------------------------------------------------------------------------
# Sense amplifier: offset draws and noise
# ----------------------------------------------------------------------------

def draw_header(source, seed, target):
    """The corner's header with mismatch on and the draw's own seed.

    The switch must be set before the model files read it, so the line is
    replaced in place rather than overridden further down.
    """
    text = pathlib.Path(source).read_text()
    text, switches = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?m)^(\.option\s+.*?)seed\s*=\s*\d+", rf"\g<1>seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise BenchError(f"{source}: expected one MC_MM_SWITCH line and one seed option")
    pathlib.Path(target).write_text(text)
    return target


def offset_draw_deck(header, netlist):
    body = (ROOT / "benches" / "sense_offset.sp").read_text()
    body, count = re.subn(r"(?m)^\.include\s+\$ROOT/spice/sram_column\.spice\s*$", "", body)
    if count != 1:
        raise BenchError("sense_offset.sp: expected one include of sram_column")
    _, _, rest = body.partition("\n")
    rest = rest.replace("$ROOT", str(ROOT))
    return "\n".join(["* model: sense offset draw", f".include {header}", f".include {netlist}", rest])


def offset_draws(workdir, header, netlist):
    draws = []
    for seed in OFFSET_DRAW_SEEDS:
        seeded = draw_header(header, seed, workdir / f"header_{seed}.spice")
        output = simulate(f"offset_{seed}", offset_draw_deck(seeded, netlist), workdir)
        found = re.findall(r"(?m)^offset_mv\s*=\s*(\S+)\s*$", output)
        if len(found) != 1:
            raise BenchError(f"offset draw {seed}: {len(found)} offset lines")
        try:
            draws.append(float(found[0]))
        except ValueError:
            raise BenchError(f"offset draw {seed}: '{found[0]}' is not a number") from None
    return draws


def noise_deck(header, netlist, vdd):
    (tail_w, tail_l), (unit_w, unit_l), units = input_devices(netlist)
    lines = ["* model: input-referred noise of the sense amplifier's input pair (estimate)",
             f".include {header}", "",
             "* No KLU: it breaks .noise.",
             "* The latch has no static operating point while it integrates, so the",
             "* pair and tail are taken at the start of integration: SE high, inputs",
             "* at the precharged bit lines, drains still at VDD through inductors.",
             "vdd vdd 0 {vdd}", "vse se 0 {vdd}",
             "vdiff inl inr dc 0 ac 1", "vcommon inr 0 {vdd}",
             "lloadl vdd xl 1", "lloadr vdd xr 1",
             f"xtail tail se 0 0 sky130_fd_pr__nfet_01v8 l={tail_l} w={tail_w} nf=1"]
    for unit in range(units):
        lines += [f"xinl{unit} xl inl tail 0 sky130_fd_pr__nfet_01v8 l={unit_l} w={unit_w} nf=1",
                  f"xinr{unit} xr inr tail 0 sky130_fd_pr__nfet_01v8 l={unit_l} w={unit_w} nf=1"]
    lines += [".control", "noise v(xl, xr) vdiff dec 20 1e6 1e10", "setplot noise1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata noise.dat inoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


def input_noise(workdir, header, netlist, vdd):
    simulate("noise", noise_deck(header, netlist, vdd), workdir)
    data = read_wrdata(workdir / "noise.dat", scale="frequency")
    frequency = data["frequency"]
    if "inoise_spectrum" not in data or not frequency[0] <= NOISE_SPOT_HZ <= frequency[-1]:
        raise BenchError("noise: no input-referred spectrum at the spot frequency")
    density = float(np.interp(NOISE_SPOT_HZ, frequency, data["inoise_spectrum"]))
    if not density > 0:
        raise BenchError(f"noise: density {density} is not positive")

    # White density over the bandwidth of an integrating window
    bandwidth = 1 / (2 * INTEGRATION_PS * 1e-12)
    return density, density * np.sqrt(bandwidth) * 1000


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

TABLE_HEADER = ["Corner", "Supply (V)", "Temperature (C)", "Code", "Split (mV)", "P(fail)"]


def table_lines(corner, results, sigma):
    """Split and P(c) at every condition of the run."""
    lines = ["| " + " | ".join(TABLE_HEADER) + " |", "|" + "---|" * len(TABLE_HEADER)]
    for result in results:
        splits = result["split"](result["delays"])
        failures = error_model.die_failure(splits, sigma)
        for code in range(CODES):
            lines.append(f"| {corner} | {result['vdd']:.2f} | {result['temp']:g} | {code} | "
                         f"{splits[code]:.1f} | {failures[code]:.3e} |")
    return lines


def conditions_of(vdd, temp, trim_vdd, trim_temp):
    """The three supplies at the corner's temperature, then the trim condition
    and the corner's own where they are not among them."""
    conditions = [(supply, temp) for supply in SUPPLIES]
    for condition in ((trim_vdd, trim_temp), (vdd, temp)):
        if condition not in conditions:
            conditions.append(condition)
    return conditions


def run(name, text, workdir):
    """ngspice run that must not fall back to a transient operating point."""
    output = simulate(name, text, workdir)
    if re.search(r"(?i)transient op", output):
        raise BenchError(f"{name}: the operating point did not converge, see {workdir / name}.log")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="", help="further codes at which the macro is run, e.g. 0,1,2")
    args = parser.parse_args(argv)
    try:
        extra = [int(code) for code in args.codes.split(",") if code.strip()]
    except ValueError:
        raise BenchError(f"codes '{args.codes}' are not integers") from None
    if any(not 0 <= code < CODES for code in extra):
        raise BenchError(f"codes {extra} outside 0 to {CODES - 1}")

    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    trim_vdd = float(environment("SIGNOFF_TRIM_VDD"))
    trim_temp = float(environment("SIGNOFF_TRIM_TEMP"))

    design = circuit(netlist)
    print(f"se_wire_ff = {line_load(design, 'SE') * 1e15:.2f}")
    print(f"pcb_wire_ff = {line_load(design, 'PCB') * 1e15:.2f}")
    print(f"word_line_wire_ff = {line_load(design, WORD_LINE) * 1e15:.2f}")

    conditions = conditions_of(vdd, temp, trim_vdd, trim_temp)
    results = timing(workdir, design, header, conditions)
    for result in results:
        result.update(column_read(workdir, design, header, result))

    draws = offset_draws(workdir, header, netlist)
    sigma_offset = error_model.offset_sigma(draws)
    density, sigma_noise = input_noise(workdir, header, netlist, vdd)
    sigma = error_model.combined_sigma(sigma_offset, sigma_noise)
    print(f"offset_draws = {len(draws)}")
    print(f"offset_mean_mv = {np.mean(draws):.3f}")
    print(f"offset_sigma_mv = {sigma_offset:.3f}")
    print(f"noise_density_nv = {density * 1e9:.3f}")
    print(f"noise_estimate_mv = {sigma_noise:.3f}")
    print(f"sigma_mv = {sigma:.3f}")

    for result in results:
        name, split = tag(result["vdd"], result["temp"]), result["split"]
        splits = split(result["delays"])
        failures = error_model.die_failure(splits, sigma)
        print(f"slew_{name}_mv_per_ps = {split.slew:.4f}")
        print(f"onset_{name}_ps = {split.onset:.2f}")
        print(f"opening_{name}_ps = {split.opening:.2f}")
        print(f"join_{name}_ps = {split.join:.2f}")
        print(f"fit_rms_{name}_mv = {result['fit_rms']:.2f}")
        print(f"split_before_row_{name}_mv = {result['before_mv']:.2f}")
        print(f"word_line_rise_{name}_ps = {result['wl_rise_ps']:.2f}")
        print(f"column_word_line_rise_{name}_ps = {result['column_rise_ps']:.2f}")
        print(f"word_line_spread_{name}_ps = {result['wl_spread_ps']:.2f}")
        for code in range(CODES):
            print(f"delay_{name}_code{code}_ps = {result['delays'][code]:.2f}")
            print(f"split_{name}_code{code}_mv = {splits[code]:.2f}")
            print(f"p_fail_{name}_code{code} = {failures[code]:.4e}")
            print(f"word_line_at_decision_{name}_code{code} = {result['wl_at_decision'][code]:.3f}")

    by_condition = {(result["vdd"], result["temp"]): result for result in results}
    trim = by_condition[(trim_vdd, trim_temp)]
    first = error_model.first_passing_code(error_model.die_failure(trim["split"](trim["delays"]), sigma))
    predicted = error_model.predicted_code(first)
    print(f"first_code = {first}")
    print(f"predicted_code = {predicted}")
    print(f"model_rejected = {int(first >= CODES - 1)}")
    (workdir / "model_table.md").write_text("\n".join(table_lines(corner, results, sigma)) + "\n")

    # Transistor runs: the macro on the drawn column at the predicted code,
    # and at any other code asked for
    own = by_condition[(vdd, temp)]
    judged = corner in AGREEMENT_CORNERS
    codes = [predicted] if judged else []
    codes += [code for code in extra if code not in codes]
    for code in codes:
        model_delay = own["delays"][code]
        model_split = float(own["split"](model_delay))
        macro = agreement(workdir, design, header, code, vdd)
        name = "" if judged and code == predicted else f"_code{code}"
        print(f"model_delay{name}_ps = {model_delay:.2f}")
        if "delay" in macro:
            print(f"macro_delay{name}_ps = {macro['delay']:.2f}")
        print(f"model_split{name}_mv = {model_split:.2f}")
        print(f"transistor_split{name}_mv = {macro['split']:.2f}")
        print(f"transistor_bit_line_split{name}_mv = {macro['bit_lines']:.2f}")
        if judged and code == predicted:
            print(f"split_error_pct = {error_model.error_pct(model_split, macro['split']):.2f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, error_model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
