# ----------------------------------------------------------------------------
# macro_deck.py: types out ngspice decks that run the macro
# ----------------------------------------------------------------------------

import pathlib
import re

import pattern

ROOT = pathlib.Path(__file__).resolve().parent.parent
SENSE_AMP = ROOT / "build" / "cells" / "sense_amp.spice"

BLOCK_FILES = ["ctrl", "row_decoder", "se_timer", "sram_column", "sram_column_sch", "segmora"]
INPUT_PINS = ["CE", "WE"] + [f"A{b}" for b in range(4)] + [f"D{b}" for b in range(pattern.BITS)]
Q_LOAD_FF = 10


def pin_levels(sequence):
    """Logic level of each input pin, cycle by cycle."""
    levels = {pin: [] for pin in INPUT_PINS}
    for access in sequence:
        levels["CE"].append(0 if access.idle else 1)
        levels["WE"].append(1 if access.write else 0)
        for bit in range(4):
            levels[f"A{bit}"].append(access.address >> bit & 1)
        for bit in range(pattern.BITS):
            levels[f"D{bit}"].append(access.data >> bit & 1 if access.write else 0)
    return levels


def trim_codes(sequence, trim):
    """TRIM cycle by cycle, or None when no access sets its own code."""
    if all(access.trim is None for access in sequence):
        return None
    return [trim if access.trim is None else access.trim for access in sequence]


def pwl(levels, after_rise_ns, cycle_ns=pattern.CYCLE_NS):
    """PWL points of one pin; it starts at its first level."""
    volts = "{vdd}"
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = pattern.input_time(cycle, after_rise_ns, cycle_ns)
            points.append((start, levels[cycle - 1]))
            points.append((start + pattern.EDGE_NS, levels[cycle]))
    text = " ".join(f"{t:.3f}n {volts if v else 0}" for t, v in points)
    return f"pwl({text})"


def stop_time(sequence, cycle_ns=pattern.CYCLE_NS):
    return pattern.rise_time(len(sequence), cycle_ns)


def deck(title, sequence, trim, saves, data_file, after_rise_ns=None, preset=None,
         includes=None, header=None, max_step_ps=500, cycle_ns=pattern.CYCLE_NS, drawn=False,
         options=(), onset=False):
    """The macro under a sequence of accesses, from kit buffers on a bench supply.

    preset maps word -> value and sets every cell by .ic before the first cycle;
    drawn names column 15's cells as in its flat extraction.
    includes lists block files; header and includes are absolute paths in a
    command bench, and $ROOT paths in a signoff deck. options are added to
    the solver's. onset adds a replica of the sense amplifier's tail on SE,
    whose current i(vonset) marks each read's decision instant.
    """
    lines = [f"* {title}", ""]
    if header:
        lines += [f".include {path}" for path in header]
    for path in includes or [f"$ROOT/spice/{name}.spice" for name in BLOCK_FILES]:
        lines.append(f".include {path}")

    # KLU halves the run time of a macro deck, whose 18000 equations make the
    # solve as costly as the device evaluation.
    lines += ["", "* solver", ".option klu"] + [f".option {option}" for option in options]

    lines += ["", "* supplies: the macro's own, and one for bench drivers and loads",
              "vmacro vdd_m 0 {vdd}", "vbench vdd_b 0 {vdd}", ""]

    lines.append("* clock through buf_8, inputs and trim through buf_2")
    period = cycle_ns
    high = period / 2 - pattern.EDGE_NS
    lines.append(f"vclk clk_s 0 pulse(0 {{vdd}} {pattern.FIRST_RISE_NS}n {pattern.EDGE_NS}n "
                 f"{pattern.EDGE_NS}n {high}n {period}n)")
    lines.append("xbclk clk_s 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__buf_8")
    for pin, levels in pin_levels(sequence).items():
        name = pin.lower()
        lines.append(f"v{name} {name}_s 0 {pwl(levels, after_rise_ns, cycle_ns)}")
        lines.append(f"xb{name} {name}_s 0 0 vdd_b vdd_b {name} sky130_fd_sc_hd__buf_2")
    codes = trim_codes(sequence, trim)
    for bit in range(3):
        if codes is None:
            source = "{vdd}" if trim >> bit & 1 else "0"
        else:
            source = pwl([code >> bit & 1 for code in codes], after_rise_ns, cycle_ns)
        lines.append(f"vtrim{bit} trim{bit}_s 0 {source}")
        lines.append(f"xbtrim{bit} trim{bit}_s 0 0 vdd_b vdd_b trim{bit} sky130_fd_sc_hd__buf_2")

    lines += instance_lines()
    if onset:
        lines += [""] + tail_replica_lines()

    if preset is not None:
        lines += ["", "* array preset"]
        lines += preset_lines(preset, range(pattern.BITS), drawn)

    stop = stop_time(sequence, cycle_ns)
    lines += ["", f".tran 10p {stop:.1f}n 0 {max_step_ps}p", "", ".control",
              "save " + " ".join(saves), "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {data_file} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def instance_lines():
    """The macro on its own supply, with the datasheet's load on every Q."""
    pins = (["clk", "ce", "we"] + [f"a{b}" for b in range(4)] + [f"d{b}" for b in range(pattern.BITS)]
            + [f"q{b}" for b in range(pattern.BITS)] + ["trim0", "trim1", "trim2", "vdd_m", "0"])
    lines = ["", "* macro", "xdut " + " ".join(pins[:24]), "+ " + " ".join(pins[24:]) + " segmora", ""]
    lines.append(f"* Q loads: inv_2 and {Q_LOAD_FF} fF each")
    for bit in range(pattern.BITS):
        lines.append(f"xql{bit} q{bit} 0 0 vdd_b vdd_b qn{bit} sky130_fd_sc_hd__inv_2")
        lines.append(f"cql{bit} q{bit} 0 {Q_LOAD_FF}f")
    return lines


def tail_size(netlist=SENSE_AMP):
    """W and L of the sense amplifier's tail, from its netlist."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"(?im)^XMTAIL\s.*?\bL=(\S+)\s+W=(\S+)", text)
    if not match:
        raise ValueError(f"{netlist}: no XMTAIL with L and W")
    return float(match.group(2)), float(match.group(1))


def tail_replica_lines(netlist=SENSE_AMP):
    """A copy of the tail on the SE line, fed from the bench supply.

    The decision instant is where its current reaches 1% of its full value,
    so the split is taken where the sense amplifiers' tails start.
    """
    width, length = tail_size(netlist)
    return ["* replica of the sense amplifier's tail, on the bench supply",
            "vonset vdd_b onset_d 0",
            f"xonset onset_d xdut.se 0 0 sky130_fd_pr__nfet_01v8 L={length:g} W={width:g} nf=1"]


def sense_inputs(netlist=SENSE_AMP):
    """Gate nets of the sense amplifier's first input unit on each side."""
    text = pathlib.Path(netlist).read_text()
    nets = []
    for side in ("L", "R"):
        match = re.search(rf"(?im)^XMIN{side}0\s+\S+\s+(\S+)\s", text)
        if not match:
            raise ValueError(f"{netlist}: no XMIN{side}0")
        nets.append(match.group(1))
    return tuple(nets)


def input_vectors(bit, drawn=True, netlist=SENSE_AMP):
    """The (true, false) input vectors of one column's sense amplifier.

    A gate on a bit line is probed at the macro's bit line. An inner net of
    the drawn column 15 is flat once extracted (xsense_inl).
    """
    vectors = []
    for net in sense_inputs(netlist):
        if net.upper() in ("BL", "BLB"):
            vectors.append(f"v(xdut.{net.lower()}{bit})")
        elif drawn and bit == pattern.BITS - 1:
            vectors.append(f"v(xdut.xcol{bit}.xsense_{net.lower()})")
        else:
            vectors.append(f"v(xdut.xcol{bit}.xsense.{net.lower()})")
    return tuple(vectors)


def macro_saves(bit_lines=True):
    saves = ["v(clk)"] + [f"v(q{b})" for b in range(pattern.BITS)] + ["i(vmacro)"]
    if bit_lines:
        saves += ["v(xdut.bl0)", "v(xdut.blb0)"]
    return saves


def preset_lines(preset, columns=range(pattern.BITS - 1), drawn=False):
    """.ic lines that set every cell of the listed columns.

    Inner nets of the drawn column 15 are flat once extracted (xcell3_q), so
    a deck that runs on the schematic too leaves that column out.
    """
    lines = []
    for word, value in preset.items():
        for bit in columns:
            one = value >> bit & 1
            if drawn and bit == pattern.BITS - 1:
                q, qb = f"xdut.xcol{bit}.xcell{word}_q", f"xdut.xcol{bit}.xcell{word}_qb"
            else:
                q, qb = f"xdut.xcol{bit}.xcell{word}.q", f"xdut.xcol{bit}.xcell{word}.qb"
            lines.append(f".ic v({q})={'{vdd}' if one else 0} v({qb})={0 if one else '{vdd}'}")
    return lines
