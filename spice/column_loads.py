# ----------------------------------------------------------------------------
# column_loads.py: wire loads of the drawn column, from its extraction
# ----------------------------------------------------------------------------

import pathlib
import re

SUPPLIES = ("VDD", "VSS")

# Magic writes farads with these suffixes
SCALE_FF = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}


class LoadError(Exception):
    pass


def farads_to_ff(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise LoadError(f"'{text}' is not a capacitance")
    suffix = match.group(2).lower()
    if suffix.endswith("f") and len(suffix) == 2:
        suffix = suffix[0]
    if suffix not in SCALE_FF:
        raise LoadError(f"'{text}' has an unknown unit")
    return float(match.group(1)) * SCALE_FF[suffix]


def read_extraction(path):
    """Ports and the wire capacitance on each signal net, fF.

    A capacitor between two signal nets counts on both, as each net's
    driver sees it with the other net held. Supplies carry no load.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise LoadError(f"no extraction {path}")
    text = path.read_text().replace("\n+", " ")
    header = re.search(r"(?m)^\.subckt\s+sram_column\s+(.*)$", text)
    if not header:
        raise LoadError(f"{path}: no .subckt sram_column")
    ports = header.group(1).split()
    loads = {}
    nets = set(ports)
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx":
            nets.update(fields[1:5])
        elif fields[0][0] in "Cc":
            if len(fields) < 4:
                raise LoadError(f"{path}: short capacitor line '{line}'")
            value = farads_to_ff(fields[3])
            for net in fields[1:3]:
                nets.add(net)
                if net not in SUPPLIES:
                    loads[net] = loads.get(net, 0.0) + value
    if not loads:
        raise LoadError(f"{path}: no capacitors")
    for net in nets - set(SUPPLIES):
        loads.setdefault(net, 0.0)
    return ports, loads


def instances(column_netlist):
    """Instance name and leaf cell of every line of the schematic column."""
    text = pathlib.Path(column_netlist).read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            found[fields[0]] = fields[-1]
    if not found:
        raise LoadError(f"{column_netlist}: no instances")
    return found


def leaf_nets(cell_netlist):
    text = pathlib.Path(cell_netlist).read_text().replace("\n+", " ")
    nets = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            nets.update(name.lower() for name in fields[1:5])
    return nets


def hierarchical(net, parts, cell_dir):
    """The schematic name of an extracted net: xsense_lat becomes xsense.lat.

    The inner net must exist in the leaf's netlist, so a leaf changed
    without a redraw fails here rather than loading a dangling node.
    """
    match = None
    for name in sorted(parts, key=len, reverse=True):
        if net.startswith(name + "_"):
            match = name
            break
    if match is None:
        return net
    inner = net[len(match) + 1:]
    cell = parts[match]
    netlist = pathlib.Path(cell_dir) / f"{cell}.spice"
    if not netlist.exists():
        raise LoadError(f"no netlist {netlist} for {match}")
    if inner.lower() not in leaf_nets(netlist):
        raise LoadError(f"{net}: {cell} has no net {inner}; redraw the column")
    return f"{match}.{inner}"


def net_names(extraction, column_netlist, cell_dir):
    """[(extracted net, schematic net, fF)] in the extraction's port order,
    then inner nets by name."""
    ports, loads = read_extraction(extraction)
    parts = instances(column_netlist)
    ordered = [net for net in ports if net in loads]
    ordered += sorted(net for net in loads if net not in ports)
    return [(net, hierarchical(net, parts, cell_dir), round(loads[net], 2)) for net in ordered]


def schematic_loads(extraction, column_netlist, cell_dir):
    """[(schematic net, fF)] of every signal net of the drawn column."""
    return [(schematic, value) for _, schematic, value in net_names(extraction, column_netlist, cell_dir)]


def word_line_share(loads):
    """Mean wire load of one word line across one column, fF."""
    shares = [value for net, value in loads if re.fullmatch(r"WL\d+", net)]
    if len(shares) != 16:
        raise LoadError(f"{len(shares)} word lines in the extraction, expected 16")
    return sum(shares) / len(shares)
