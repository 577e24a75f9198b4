#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# energy_blocks.py: read energy of the macro, block by block
# ----------------------------------------------------------------------------
"""Usage:
    energy_blocks.py run [--out DIR]         scratch copies, signoff sim at tt, table
    energy_blocks.py check DATA SOURCES      post of the scratch bench

A relative DATA is taken in $SIGNOFF_DIR when that is set.
"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass, field

import macro_check

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/segmora.toml"
OUTPUT = ROOT / "build" / "energy_blocks"

REFERENCE_BENCH = "macro_typical"
BENCH = "energy_blocks"
CORNER = "tt"
MACRO = "segmora"
MACRO_SUPPLY = "vmacro"
DATA_FILE = "energy_blocks.dat"
TABLE_FILE = "energy_blocks.md"
MANIFEST_FILE = "sources.json"

LIMIT_PCT = 2.0
PJ = 1e-12

# Groups inside the blocks that the energy budget splits one level deeper.
# An instance that matches no pattern gets a group of its own name.
GROUPS = {
    "ctrl": (
        ("data_latches",  r"xld\d+|xldgate"),
        ("input_latches", r"xlce|xlwe|xla\d+"),
        ("hold",          r"xhold"),
        ("pcb_buffer",    r"xpcb"),
        ("phase_gates",   r"xwlen|xwen|xwenbuf|xrden|xbiasn|xbias"),
    ),
    "row_decoder": (
        ("address",   r"xainv\d+"),
        ("predecode", r"xnpa\d+|xopa\d+|xnpb\d+|xipb\d+"),
        ("rows",      r"xsel\d+|xdrv\d+"),
        ("dummy_row", r"xndpb|xidpb|xseld|xdrvd|xdummy\d+"),
    ),
    "se_timer": (
        ("bias",       r"xbias|xstop\d*"),
        ("stage",      r"xstage|xcap\d+|xinv\d+|xand\d+|xor\d+|xtherm\d+|xcomp\d+"),
        ("copy",       r"xcopy|xcload\d+|xcextra|xcdriver"),
        ("se_driver",  r"xdriver"),
        ("cut_driver", r"xcutdrv"),
    ),
    "sram_column_sch": (
        ("precharge",  r"xpre"),
        ("write",      r"xwrite"),
        ("sense",      r"xsense"),
        ("cells",      r"xcell\d+"),
    ),
}

# Rows of the table: the block's subcircuit and, for a split block, its group
ROWS = (
    ("latches",   "dout_latch",      None,        "Output latches and the Q load"),
    ("ctrl",      "ctrl",            None,        "ctrl"),
    ("decoder",   "row_decoder",     None,        "Row decoder and dummy row"),
    ("timer",     "se_timer",        None,        "Timer"),
    ("precharge", "sram_column_sch", "precharge", "Schematic columns, precharge and bit lines"),
    ("cells",     "sram_column_sch", "cells",     "Schematic columns, cells"),
    ("sense",     "sram_column_sch", "sense",     "Schematic columns, sense amplifiers"),
    ("write",     "sram_column_sch", "write",     "Schematic columns, write drivers"),
    ("drawn",     "sram_column",     None,        "Drawn column, whole"),
)
COLUMN_ROWS = ("precharge", "cells", "sense", "write", "drawn")

# Nodes of each primitive element; an X line's nodes run up to its subcircuit
NODE_COUNTS = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4,
               "f": 2, "h": 2, "b": 2}

TOKEN = re.compile(r"(?:[^\s'{]+|'[^']*'|\{[^}]*\})+")


class EnergyError(Exception):
    pass


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

def logical_lines(text, where="netlist"):
    """Lines with their '+' continuations joined; comments kept apart."""
    lines = []
    last = None
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if last is None:
                raise EnergyError(f"{where}: continuation with no line before it")
            lines[last] += " " + stripped[1:].strip()
            continue
        lines.append(raw.rstrip())
        if stripped and not stripped.startswith("*"):
            last = len(lines) - 1
    return lines


def tokens(line):
    """Tokens of an element or dot line, inline comment dropped, 'a = b' joined."""
    code = re.split(r"\s(?:\$(?=\s|$)|;)", " " + line)[0]
    code = re.sub(r"\s*=\s*", "=", code)
    return TOKEN.findall(code)


def is_element(line):
    stripped = line.strip()
    return bool(stripped) and not stripped.startswith(("*", ".", "+"))


@dataclass
class Element:
    name: str
    nodes: list
    cell: str | None
    words: list

    def text(self, nodes):
        words = list(self.words)
        words[1:1 + len(self.nodes)] = nodes
        return " ".join(words)


def element(line, where="netlist"):
    """Name, nodes and (for an X line) subcircuit of an element line."""
    words = tokens(line)
    name = words[0]
    kind = name[0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        end = 1 + len(plain)
        if words[1:end] != plain or len(plain) < 1:
            raise EnergyError(f"{where}: cannot read the instance line '{line.strip()}'")
        return Element(name, words[1:end - 1], words[end - 1], words)
    if kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(words) < count + 1:
            raise EnergyError(f"{where}: {name} has fewer than {count} nodes")
        return Element(name, words[1:1 + count], None, words)
    return Element(name, [], None, words)


@dataclass
class Subcircuit:
    name: str
    ports: list
    start: int
    end: int
    path: str


def subcircuits(lines, path="netlist"):
    """Every .subckt of a file, by lower-case name; nesting is refused."""
    found = {}
    current = None
    for index, line in enumerate(lines):
        words = tokens(line) if line.strip().startswith(".") else []
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise EnergyError(f"{path}: .subckt inside {current.name}")
            if len(words) < 2:
                raise EnergyError(f"{path}: .subckt with no name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1], ports, index, None, path)
        elif keyword == ".ends":
            if current is None:
                raise EnergyError(f"{path}: .ends with no .subckt")
            current.end = index
            found[current.name.lower()] = current
            current = None
    if current is not None:
        raise EnergyError(f"{path}: {current.name} has no .ends")
    return found


def body(lines, subcircuit):
    return range(subcircuit.start + 1, subcircuit.end)


def touches(item, supply):
    """The element's words that name a supply net, when it cannot tell its nodes."""
    return [word for word in item.words[1:] if word.lower() in supply]


# ----------------------------------------------------------------------------
# Splitting a subcircuit's supply into groups
# ----------------------------------------------------------------------------

def node_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def group_of(name, rules):
    for group, pattern in rules:
        if re.fullmatch(pattern, name, flags=re.IGNORECASE):
            return group
    return node_name(name)


def supply_nodes(item, supply, where):
    """Positions of the supply among the element's nodes."""
    found = [k for k, node in enumerate(item.nodes) if node.lower() in supply]
    stray = [word for word in item.words[1 + len(item.nodes):] if word.lower() in supply]
    if stray or (not item.nodes and touches(item, supply)):
        raise EnergyError(f"{where}: cannot tell whether {item.name} is on the supply")
    return found


def split_subcircuit(lines, subcircuit, supply_ports, rules):
    """The subcircuit with one supply port a group in place of its own.

    Returns its new lines, new ports and the members of each group, in
    order of first appearance.
    """
    where = f"{subcircuit.path}: {subcircuit.name}"
    supply = {port.lower() for port in supply_ports}
    first = min(k for k, port in enumerate(subcircuit.ports) if port.lower() in supply)
    prefix = subcircuit.ports[first]

    groups = {}
    rewritten = []
    names = set()
    for index in body(lines, subcircuit):
        line = lines[index]
        if not is_element(line):
            rewritten.append(line)
            continue
        item = element(line, where)
        names.update(node.lower() for node in item.nodes)
        positions = supply_nodes(item, supply, where)
        if not positions:
            rewritten.append(line)
            continue
        group = group_of(item.name, rules)
        groups.setdefault(group, []).append(item.name)
        port = f"{prefix}_{group}"
        nodes = [port if k in positions else node for k, node in enumerate(item.nodes)]
        rewritten.append(item.text(nodes))
    if not groups:
        raise EnergyError(f"{where}: nothing is on {prefix}")

    ports = [f"{prefix}_{group}" for group in groups]
    taken = [port for port in ports if port.lower() in names]
    if taken:
        raise EnergyError(f"{where}: net {taken[0]} exists already")
    kept = [port for port in subcircuit.ports if port.lower() not in supply]
    new_ports = kept[:first] + ports + kept[first:]

    head = tokens(lines[subcircuit.start])
    params = [word for word in head[2:] if "=" in word or word.lower() == "params:"]
    text = [" ".join([".subckt", subcircuit.name] + new_ports + params)] + rewritten + [lines[subcircuit.end]]
    return text, new_ports, groups


@dataclass
class Source:
    name: str
    net: str
    block: str
    cell: str
    group: str = ""
    members: list = field(default_factory=list)
    row: str = ""


def definitions(files):
    """Every subcircuit of the files by lower-case name; a second definition fails."""
    defined = {}
    for path, lines in files.items():
        for name, subcircuit in subcircuits(lines, path).items():
            if name in defined:
                raise EnergyError(f"{name} is defined in {defined[name].path} and {path}")
            defined[name] = subcircuit
    return defined


def replace(lines, spans):
    result = list(lines)
    for start, end, new in sorted(spans, key=lambda span: span[0], reverse=True):
        result[start:end + 1] = new
    return result


def split_macro(files, top_name, top_supply, rules=GROUPS):
    """The macro and its split subcircuits, each block fed by its own source.

    files maps a path to its logical lines. Returns the rewritten lines of
    every file that changed, the sources in the order of the macro, and for
    each split subcircuit its supply ports and group ports.
    """
    defined = definitions(files)
    for name in [top_name] + list(rules):
        if name.lower() not in defined:
            raise EnergyError(f"no subcircuit {name} in the netlists")
    split_cells = {name.lower(): value for name, value in rules.items()}
    top = defined[top_name.lower()]
    lines = files[top.path]
    where = f"{top.path}: {top.name}"
    supply = {top_supply.lower()}
    if top_supply.lower() not in [port.lower() for port in top.ports]:
        raise EnergyError(f"{where}: no port {top_supply}")

    existing = {port.lower() for port in top.ports}
    for index in body(lines, top):
        if is_element(lines[index]):
            item = element(lines[index], where)
            existing.add(item.name.lower())
            existing.update(node.lower() for node in item.nodes)

    def fresh(name):
        if name.lower() in existing:
            raise EnergyError(f"{where}: {name} exists already")
        existing.add(name.lower())
        return name

    # Each split subcircuit is rewritten once, on the ports where the macro
    # connects its supply.
    split = {}
    spans = {}
    sources = []
    rewritten = []
    for index in body(lines, top):
        line = lines[index]
        if not is_element(line):
            rewritten.append(line)
            continue
        item = element(line, where)
        positions = supply_nodes(item, supply, where)
        if not positions:
            rewritten.append(line)
            continue
        block = node_name(item.name)
        cell = (item.cell or item.name[0]).lower()
        if cell not in split_cells:
            net = fresh(f"{top_supply.lower()}_{block}")
            name = fresh(f"vsup_{block}")
            sources.append(Source(name, net, block, cell, "", [item.name]))
            rewritten.append(item.text([net if k in positions else node for k, node in enumerate(item.nodes)]))
            continue

        child = defined[cell]
        if len(child.ports) != len(item.nodes):
            raise EnergyError(f"{where}: {item.name} has {len(item.nodes)} nodes, "
                              f"{child.name} {len(child.ports)} ports")
        ports = tuple(child.ports[k] for k in positions)
        if cell not in split:
            text, new_ports, groups = split_subcircuit(files[child.path], child, ports, split_cells[cell])
            split[cell] = (ports, new_ports, groups)
            spans.setdefault(child.path, []).append((child.start, child.end, text))
        elif split[cell][0] != ports:
            raise EnergyError(f"{where}: {item.name} takes the supply on other ports of {child.name}")
        _, new_ports, groups = split[cell]
        kept = [node for k, node in enumerate(item.nodes) if k not in positions]
        nets = []
        for group, members in groups.items():
            net = fresh(f"{top_supply.lower()}_{block}_{group}")
            name = fresh(f"vsup_{block}_{group}")
            sources.append(Source(name, net, block, cell, group, list(members)))
            nets.append(net)
        rewritten.append(item.text(kept[:positions[0]] + nets + kept[positions[0]:]))
    for name in split_cells:
        if name not in split:
            raise EnergyError(f"{where}: no instance of {name} on {top_supply}")

    # The sources take the sign of the macro's own: negative while they
    # deliver current.
    rewritten += ["", "* one supply source for each block and group"]
    rewritten += [f"{source.name} {source.net} {top_supply} 0" for source in sources]
    spans.setdefault(top.path, []).append((top.start + 1, top.end - 1, rewritten))

    for source in sources:
        source.row = row_of(source)
    changed = {path: replace(files[path], path_spans) for path, path_spans in spans.items()}
    return changed, sources, split


def row_of(source):
    for key, cell, group, _ in ROWS:
        if source.cell == cell and (group is None or group == source.group):
            return key
    return f"{source.cell}_{source.group}" if source.group else source.block


def row_labels(sources):
    labels = {key: label for key, _, _, label in ROWS}
    order = [key for key, _, _, _ in ROWS]
    for source in sources:
        if source.row not in labels:
            labels[source.row] = source.row
            order.append(source.row)
    return [(key, labels[key]) for key in order if any(source.row == key for source in sources)]


# ----------------------------------------------------------------------------
# Check of the split: every supply connection on exactly one source
# ----------------------------------------------------------------------------

def elements_of(files, subcircuit_name):
    defined = definitions(files)
    subcircuit = defined[subcircuit_name.lower()]
    lines = files[subcircuit.path]
    where = f"{subcircuit.path}: {subcircuit.name}"
    return [element(lines[index], where) for index in body(lines, subcircuit) if is_element(lines[index])]


def same_elements(before, after, where):
    names_before = sorted(item.name.lower() for item in before)
    names_after = sorted(item.name.lower() for item in after)
    if names_before != names_after:
        lost = sorted(set(names_before) - set(names_after))
        raise EnergyError(f"{where}: elements differ after the split (lost: {lost})")


def check_split(before, after, top_name, top_supply, sources, split):
    """Every element that was on the supply is on the nets of exactly one
    source or group, none is lost, and every source feeds something."""
    supply = top_supply.lower()
    names = {source.name.lower() for source in sources}
    owner = {source.net.lower(): source.block for source in sources}

    old = {item.name.lower(): item for item in elements_of(before, top_name)}
    new = elements_of(after, top_name)
    source_lines = [item for item in new if item.name.lower() in names]
    new = [item for item in new if item.name.lower() not in names]
    same_elements(old.values(), new, top_name)
    if sorted(item.name.lower() for item in source_lines) != sorted(names):
        raise EnergyError(f"{top_name}: the source lines do not match the sources")
    for item in source_lines:
        nodes = [node.lower() for node in item.nodes]
        if nodes[1] != supply or nodes[0] not in owner:
            raise EnergyError(f"{top_name}: {item.name} does not run from {top_supply} to its block")

    used = set()
    for item in new:
        nodes = [node.lower() for node in item.nodes]
        if supply in nodes or supply in (word.lower() for word in item.words[1:]):
            raise EnergyError(f"{top_name}: {item.name} is still on {top_supply}")
        fed = [node for node in nodes if node in owner]
        blocks = {owner[node] for node in fed}
        was = supply in (node.lower() for node in old[item.name.lower()].nodes)
        if was != bool(fed) or len(blocks) > 1:
            raise EnergyError(f"{top_name}: {item.name} is on {len(blocks)} blocks' sources")
        used.update(fed)
    idle = sorted(set(owner) - used)
    if idle:
        raise EnergyError(f"{top_name}: net {idle[0]} feeds nothing")

    for cell, (supply_ports, new_ports, groups) in split.items():
        removed = {port.lower() for port in supply_ports}
        group_ports = {port.lower() for port in new_ports} - {
            port.lower() for port in definitions(before)[cell].ports}
        old_items = {item.name.lower(): item for item in elements_of(before, cell)}
        new_items = elements_of(after, cell)
        same_elements(old_items.values(), new_items, cell)
        used = set()
        for item in new_items:
            words = [word.lower() for word in item.words[1:]]
            if removed & set(words):
                raise EnergyError(f"{cell}: {item.name} is still on {sorted(removed)[0]}")
            fed = {node.lower() for node in item.nodes} & group_ports
            was = bool(removed & {node.lower() for node in old_items[item.name.lower()].nodes})
            if was != bool(fed) or len(fed) > 1:
                raise EnergyError(f"{cell}: {item.name} is on {len(fed)} group ports")
            used |= fed
        if used != group_ports:
            raise EnergyError(f"{cell}: port {sorted(group_ports - used)[0]} feeds nothing")


# ----------------------------------------------------------------------------
# Scratch deck and configuration
# ----------------------------------------------------------------------------

def reference_bench(root, config):
    """Deck, data file and sequences of the reference bench."""
    path = root / config
    if not path.exists():
        raise EnergyError(f"no configuration {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    benches = [bench for bench in data.get("bench", []) if bench.get("name") == REFERENCE_BENCH]
    if len(benches) != 1:
        raise EnergyError(f"{config}: expected one bench {REFERENCE_BENCH}, found {len(benches)}")
    bench = benches[0]
    words = bench.get("post", "").split()
    scripts = [k for k, word in enumerate(words) if word.endswith("macro_check.py")]
    if "deck" not in bench or len(scripts) != 1 or len(words) < scripts[0] + 3:
        raise EnergyError(f"{config}: {REFERENCE_BENCH} is not a deck scored by macro_check.py")
    data_file, sequences = words[scripts[0] + 1], words[scripts[0] + 2].split(",")
    return {"deck": bench["deck"], "data": data_file, "sequences": sequences,
            "minutes": bench.get("minutes", 16)}


def resolve(path_text, root):
    if path_text.startswith("$ROOT/"):
        return root / path_text[len("$ROOT/"):]
    return None


def deck_parts(deck_lines, root):
    """Included project files, the macro's instance, and its supply net."""
    includes = {}
    instance = None
    supply_net = None
    for index, line in enumerate(deck_lines):
        words = tokens(line)
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            path = resolve(words[1].strip("'\""), root)
            if path is not None:
                includes[index] = path
        elif is_element(line) and words[0][0].lower() == "x":
            item = element(line, "deck")
            if item.cell.lower() == MACRO:
                if instance is not None:
                    raise EnergyError(f"deck: two instances of {MACRO}")
                instance = item
        elif is_element(line) and words[0].lower() == MACRO_SUPPLY:
            supply_net = element(line, "deck").nodes[0]
    if instance is None:
        raise EnergyError(f"deck: no instance of {MACRO}")
    if supply_net is None:
        raise EnergyError(f"deck: no source {MACRO_SUPPLY}")
    return includes, instance, supply_net


def energy_deck(deck_lines, replaced, sources, instance, data_file):
    """The reference deck on the scratch netlists, saving every source's current."""
    vectors = [f"i(v.{instance.lower()}.{source.name.lower()})" for source in sources]
    lines = [f"* {BENCH}: the reference deck with one supply source a block "
             "(written by scripts/energy_blocks.py)"]
    saves = writes = 0
    for index, line in enumerate(deck_lines[1:], start=1):
        words = line.split()
        if index in replaced:
            lines.append(f".include {replaced[index]}")
        elif words and words[0].lower() == "save" and not saves:
            lines.append(line + " " + " ".join(vectors))
            saves += 1
        elif words and words[0].lower() == "wrdata":
            if len(words) < 3:
                raise EnergyError("deck: wrdata names no file or vector")
            lines.append(" ".join(["wrdata", data_file] + words[2:] + vectors))
            writes += 1
        else:
            lines.append(line)
    if saves < 1 or writes != 1:
        raise EnergyError(f"deck: {saves} save and {writes} wrdata lines, expected one wrdata")
    return "\n".join(lines) + "\n", vectors


def prepare(out, root=ROOT, config=CONFIG):
    """Scratch netlists, deck, source list and configuration in out."""
    reference = reference_bench(root, config)
    deck_path = root / reference["deck"]
    if not deck_path.exists():
        raise EnergyError(f"no deck {deck_path}")
    deck_lines = logical_lines(deck_path.read_text(), str(deck_path))
    includes, instance, supply_net = deck_parts(deck_lines, root)

    files = {}
    for path in includes.values():
        if not path.exists():
            raise EnergyError(f"no netlist {path}")
        files[str(path)] = logical_lines(path.read_text(), str(path))
    defined = definitions(files)
    if MACRO not in defined:
        raise EnergyError(f"no subcircuit {MACRO} in the deck's netlists")
    top = defined[MACRO]
    if len(top.ports) != len(instance.nodes):
        raise EnergyError(f"deck: {instance.name} has {len(instance.nodes)} nodes, {MACRO} {len(top.ports)} ports")
    supply_ports = [port for port, node in zip(top.ports, instance.nodes) if node.lower() == supply_net.lower()]
    if len(supply_ports) != 1:
        raise EnergyError(f"deck: {MACRO_SUPPLY} feeds {len(supply_ports)} ports of {MACRO}")

    changed, sources, split = split_macro(files, MACRO, supply_ports[0])
    after = dict(files)
    after.update(changed)
    check_split(files, after, MACRO, supply_ports[0], sources, split)

    scratch = out / "spice"
    scratch.mkdir(parents=True, exist_ok=True)
    replaced = {}
    for index, path in includes.items():
        if str(path) in changed:
            target = scratch / pathlib.Path(path).name
            target.write_text("\n".join(changed[str(path)]) + "\n")
            try:
                replaced[index] = "$ROOT/" + str(target.resolve().relative_to(root.resolve()))
            except ValueError:
                replaced[index] = str(target.resolve())

    text, vectors = energy_deck(deck_lines, replaced, sources, instance.name, DATA_FILE)
    deck = out / f"{BENCH}.sp"
    deck.write_text(text)

    manifest = {
        "sequences": reference["sequences"],
        "sources": [dict(asdict(source), vector=vector) for source, vector in zip(sources, vectors)],
        "rows": row_labels(sources),
    }
    manifest_path = out / MANIFEST_FILE
    manifest_path.write_text(json.dumps(manifest, indent=1) + "\n")

    configuration = out / f"{BENCH}.toml"
    configuration.write_text(configuration_text(root, config, deck, manifest_path, reference["minutes"]))
    return configuration, sources


def relative(path, root):
    try:
        return str(pathlib.Path(path).resolve().relative_to(root.resolve()))
    except ValueError:
        return str(pathlib.Path(path).resolve())


def configuration_text(root, config, deck, manifest, minutes):
    lines = [
        "# " + "-" * 76,
        f"# {BENCH}.toml: scratch configuration of the energy split",
        "# " + "-" * 76,
        "# Written by scripts/energy_blocks.py; every run writes it again.",
        "",
        f'include = "{config}"',
        "",
        "[[bench]]",
        f'name    = "{BENCH}"',
        f'deck    = "{relative(deck, root)}"',
        f'post    = "python3 scripts/energy_blocks.py check {DATA_FILE} {relative(manifest, root)}"',
        f"minutes = {minutes}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Energy of each source over the read cycles
# ----------------------------------------------------------------------------

def read_cycles(names):
    """(cycle, clock period) of every read that energy_pj averages.

    macro_check.report runs the sequences back to back and takes energy_pj
    from the march alone.
    """
    cycles = []
    first = 0
    marches = 0
    for name in names:
        if name not in macro_check.SEQUENCES:
            raise EnergyError(f"unknown sequence {name}")
        make, cycle_ns = macro_check.SEQUENCES[name]
        sequence = make()
        if name == "march":
            marches += 1
            cycles += [(first + offset, cycle_ns) for offset, access in enumerate(sequence)
                       if not (access.write or access.idle)]
        first += len(sequence)
    if marches != 1 or not cycles:
        raise EnergyError(f"the sequences {names} give no single energy_pj")
    return cycles, first


def energy_per_read(data, vector, cycles, vdd):
    """Mean energy of the reads from one source, pJ; positive when it delivers."""
    time = macro_check.column(data, "time")
    current = macro_check.column(data, vector)
    energies = []
    for cycle, cycle_ns in cycles:
        rise, end = macro_check.cycle_bounds(time, cycle, cycle_ns)
        window = (time >= rise) & (time <= end)
        energies.append(macro_check.integrate(-current[window] * vdd, time[window]))
    value = sum(energies) / len(energies) / PJ
    if not math.isfinite(value):
        raise EnergyError(f"{vector}: energy is not a number")
    return value


def reference_energy(data, names, vdd):
    """energy_pj and correct bits as macro_check takes them from the march."""
    first = 0
    for name in names:
        make, cycle_ns = macro_check.SEQUENCES[name]
        sequence = make()
        if name == "march":
            figures = macro_check.score(data, sequence, vdd, first, cycle_ns)
            if not math.isfinite(figures["energy_pj"]):
                raise EnergyError("energy_pj is not a number")
            return figures
        first += len(sequence)
    raise EnergyError("no march among the sequences")


def load_manifest(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise EnergyError(f"no source list {path}")
    try:
        manifest = json.loads(path.read_text())
        sources = [Source(**{key: value for key, value in entry.items() if key != "vector"})
                   for entry in manifest["sources"]]
        vectors = [entry["vector"] for entry in manifest["sources"]]
        rows = [tuple(row) for row in manifest["rows"]]
        sequences = list(manifest["sequences"])
    except (ValueError, KeyError, TypeError) as error:
        raise EnergyError(f"{path}: not a source list ({error})") from None
    if not sources or len(set(vectors)) != len(vectors):
        raise EnergyError(f"{path}: no sources, or one listed twice")
    if any(len(row) != 2 for row in rows) or {source.row for source in sources} != {row[0] for row in rows}:
        raise EnergyError(f"{path}: the rows do not match the sources")
    return sources, vectors, rows, sequences


def measure(data, sources, vectors, rows, sequences, vdd):
    """Energy per read of every source and row, their sum and the macro's own."""
    cycles, _ = read_cycles(sequences)
    listed = {vector.lower() for vector in vectors}
    stray = [name for name in data if re.fullmatch(r"i\(v\.[^)]*\.vsup_[^)]*\)", name) and name not in listed]
    if stray:
        raise EnergyError(f"the data holds {stray[0]}, which the source list does not name")
    energies = {source.name: energy_per_read(data, vector.lower(), cycles, vdd)
                for source, vector in zip(sources, vectors)}
    totals = {key: sum(energies[source.name] for source in sources if source.row == key) for key, _ in rows}
    total = sum(energies.values())
    figures = reference_energy(data, sequences, vdd)
    reference = figures["energy_pj"]
    if not reference > 0:
        raise EnergyError(f"energy_pj is {reference}")
    own = energy_per_read(data, f"i({MACRO_SUPPLY})", cycles, vdd)
    return {
        "sources": energies,
        "rows": totals,
        "sum_pj": total,
        "energy_pj": reference,
        "supply_pj": own,
        "difference_pct": (total - reference) / reference * 100,
        "correct_bits": figures["bits"],
        "bits_of": figures["bits_of"],
        "reads": len(cycles),
    }


# ----------------------------------------------------------------------------
# Figures and table
# ----------------------------------------------------------------------------

def number(value, digits):
    """Fixed point with no negative zero."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def figure_lines(sources, rows, result):
    lines = [f"energy_{source.name[len('vsup_'):]}_pj = {number(result['sources'][source.name], 5)}"
             for source in sources]
    lines += [f"row_{node_name(key)}_pj = {number(result['rows'][key], 4)}" for key, _ in rows]
    lines += [f"sum_pj = {number(result['sum_pj'], 4)}",
              f"energy_pj = {number(result['energy_pj'], 4)}",
              f"difference_pct = {number(result['difference_pct'], 4)}",
              f"correct_bits = {result['correct_bits']}"]
    return lines


def aligned(header, body_rows, sides):
    """A Markdown table; sides holds 'l' or 'r' for each column."""
    widths = [max(len(str(row[k])) for row in [header] + body_rows) for k in range(len(header))]

    def line(row):
        cells = [str(cell).ljust(width) if side == "l" else str(cell).rjust(width)
                 for cell, width, side in zip(row, widths, sides)]
        return "| " + " | ".join(cells) + " |"

    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return [line(header), rule] + [line(row) for row in body_rows]


def table_lines(sources, rows, result):
    total = result["sum_pj"]
    blocks = {key: len({source.block for source in sources if source.row == key}) for key, _ in rows}
    body_rows = [(label, blocks[key], number(result["rows"][key], 4), number(100 * result["rows"][key] / total, 1))
                 for key, label in rows]
    columns = [key for key, _ in rows if key in COLUMN_ROWS]
    if columns:
        value = sum(result["rows"][key] for key in columns)
        body_rows.append(("All columns", "", number(value, 4), number(100 * value / total, 1)))
    body_rows += [
        ("Sum of the sources", len(sources), number(total, 4), "100.0"),
        ("energy_pj of macro_check", "", number(result["energy_pj"], 4), ""),
        ("Difference, %", "", number(result["difference_pct"], 4), ""),
    ]
    lines = [f"Read energy per word by block, mean of {result['reads']} reads, "
             f"{result['correct_bits']} of {result['bits_of']} bits read correctly.", ""]
    lines += aligned(("Block", "Blocks", "pJ a read", "Share, %"), body_rows, "lrrr")

    for row_key, label in rows:
        split = [source for source in sources if source.row == row_key and source.group]
        if not split or len({source.block for source in split}) != 1:
            continue
        lines += ["", f"{label} by group.", ""]
        lines += aligned(("Group", "pJ a read", "Instances on its source"),
                         [(source.group, number(result["sources"][source.name], 4), " ".join(source.members))
                          for source in split], "lrl")

    lines += ["", "Every source.", ""]
    lines += aligned(("Source", "Block", "Group", "pJ a read"),
                     [(source.name, source.block, source.group or "-", number(result["sources"][source.name], 5))
                      for source in sources], "lllr")
    return lines


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def check(data_path, manifest_path, vdd, table_path):
    sources, vectors, rows, sequences = load_manifest(manifest_path)
    try:
        data = macro_check.read_wrdata(str(data_path))
        result = measure(data, sources, vectors, rows, sequences, vdd)
    except macro_check.CheckError as error:
        raise EnergyError(str(error)) from None
    for line in figure_lines(sources, rows, result):
        print(line)
    pathlib.Path(table_path).write_text("\n".join(table_lines(sources, rows, result)) + "\n")
    if not abs(result["difference_pct"]) <= LIMIT_PCT:
        raise EnergyError(f"the sources sum to {result['sum_pj']:.4f} pJ against energy_pj "
                          f"{result['energy_pj']:.4f} pJ, {result['difference_pct']:+.2f}%")
    return result


def run(out):
    out = out.resolve()
    configuration, sources = prepare(out)
    print(f"energy_blocks: {len(sources)} sources, deck and configuration in {out}")
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if commit.returncode == 0:
        print(f"energy_blocks: commit {commit.stdout.strip()}{' with changes' if state.stdout.strip() else ''}")
    command = ["signoff", "sim", relative(configuration, ROOT), BENCH, "--corner", CORNER, "-j", "1",
               "--out", relative(out / "run", ROOT)]
    print("energy_blocks: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    table = out / "run" / "spec" / BENCH / CORNER / TABLE_FILE
    if table.exists():
        print(table.read_text(), end="")
    if result.returncode != 0:
        raise EnergyError(f"signoff sim exited with {result.returncode}")
    if not table.exists():
        raise EnergyError(f"no table {table}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    running = commands.add_parser("run")
    running.add_argument("--out", type=pathlib.Path, default=OUTPUT)
    checking = commands.add_parser("check")
    checking.add_argument("data")
    checking.add_argument("sources")
    checking.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    if args.command == "run":
        run(args.out)
        return 0

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise EnergyError("no supply voltage: give --vdd or SIGNOFF_VDD")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    data = pathlib.Path(args.data)
    if not data.is_absolute():
        data = folder / data
    check(data, args.sources, vdd, folder / TABLE_FILE)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EnergyError as error:
        print(f"energy_blocks: {error}", file=sys.stderr)
        sys.exit(1)
