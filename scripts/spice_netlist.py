# ----------------------------------------------------------------------------
# spice_netlist.py: subcircuits, ports and node names of SPICE netlists
# ----------------------------------------------------------------------------

import dataclasses
import re

from command_bench import BenchError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
DEVICE_MODELS = "sky130_fd_pr__"


class NetlistError(BenchError):
    pass


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    cell: str = ""
    value: float = 0.0
    params: tuple = ()


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def tokens(line):
    """Fields of a card; quoted and braced expressions stay whole."""
    return re.findall(r"(?:'[^']*'|\{[^}]*\}|[^\s'{])+", line)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """Lines joined with their continuations, comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation before the first card")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def element(fields):
    name, kind = fields[0], fields[0][0].lower()
    params = tuple((key.lower(), value) for key, value in
                   (field.split("=", 1) for field in fields[1:] if "=" in field))
    plain = [field for field in fields[1:] if "=" not in field]
    if kind == "x":
        if len(plain) < 2:
            raise NetlistError(f"instance {name} names no cell")
        return Element(name, tuple(plain[:-1]), plain[-1], params=params)
    if kind == "c":
        if len(plain) < 3:
            raise NetlistError(f"capacitor {name} has no value")
        return Element(name, tuple(plain[:2]), value=number(plain[2]))
    if kind in "rlvie":
        return Element(name, tuple(plain[:2]))
    return Element(name, tuple(plain))


def subcircuits(text):
    found, current = {}, None
    for card in cards(text):
        fields = tokens(card)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {fields[1]} opens inside {current.name}")
            ports = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            current = Subcircuit(fields[1], tuple(ports), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current.name.lower(), current)
            current = None
        elif current is not None and not keyword.startswith("."):
            current.elements.append(element(fields))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


# ----------------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------------

class Netlist:
    """Subcircuits of several texts; as in ngspice, the first definition of a name is kept."""

    def __init__(self, *texts):
        self.cells = {}
        for text in texts:
            for key, cell in subcircuits(text).items():
                self.cells.setdefault(key, cell)

    def cell(self, name):
        try:
            return self.cells[name.lower()]
        except KeyError:
            raise NetlistError(f"no subcircuit {name}") from None

    def ports(self, name):
        return self.cell(name).ports

    def is_port(self, name, net):
        return net.lower() in (port.lower() for port in self.ports(name))

    def nets(self, name):
        cell = self.cell(name)
        found = {port.lower() for port in cell.ports}
        for part in cell.elements:
            found.update(net.lower() for net in part.nets)
        return found

    def is_flat(self, name):
        """True when the cell holds devices only, as an extraction does."""
        return all(not part.cell or part.cell.lower().startswith(DEVICE_MODELS) for part in self.cell(name).elements)

    def instances(self, name, of=None):
        return [part for part in self.cell(name).elements
                if part.cell and not part.cell.lower().startswith(DEVICE_MODELS)
                and (of is None or part.cell.lower() == of.lower())]

    def instance(self, name, of=None, touching=None, called=None):
        """The one instance in cell `name` of cell `of`, on a net, or of a name."""
        found = [part for part in self.instances(name, of)
                 if (touching is None or touching.lower() in (net.lower() for net in part.nets))
                 and (called is None or part.name.lower() == called.lower())]
        if len(found) != 1:
            what = " ".join(filter(None, [of and f"of {of}", touching and f"on {touching}", called]))
            raise NetlistError(f"{name}: {len(found)} instances {what}, expected 1")
        return found[0]

    def device(self, name, called):
        found = [part for part in self.cell(name).elements
                 if part.name.lower() == called.lower() and part.cell.lower().startswith(DEVICE_MODELS)]
        if len(found) != 1:
            raise NetlistError(f"{name}: no device {called}")
        return found[0]

    def devices(self, name, pattern):
        """Transistors of a cell whose names match a regular expression, in order."""
        return [part for part in self.cell(name).elements
                if re.fullmatch(pattern, part.name, re.IGNORECASE) and part.cell.lower().startswith(DEVICE_MODELS)]

    def connections(self, part):
        """Port of the instance's cell to net, by lower-case port name."""
        ports = self.ports(part.cell)
        if len(ports) != len(part.nets):
            raise NetlistError(f"{part.name}: {len(part.nets)} nets on {part.cell}'s {len(ports)} ports")
        return {port.lower(): net for port, net in zip(ports, part.nets)}

    def connection(self, part, port):
        table = self.connections(part)
        if port.lower() not in table:
            raise NetlistError(f"{part.cell} has no port {port}")
        return table[port.lower()]

    def line(self, name, cell, nets):
        """Instance card with the nets given by port name; every port exactly once."""
        given = {port.lower(): net for port, net in nets.items()}
        ports = [port.lower() for port in self.ports(cell)]
        missing = [port for port in ports if port not in given]
        unknown = [port for port in given if port not in ports]
        if missing or unknown:
            raise NetlistError(f"{cell}: ports not connected {missing}, not on the cell {unknown}")
        return " ".join([name] + [given[port] for port in ports] + [cell])

    def copy(self, part, nets, name=None):
        """Card of an existing instance with its nets renamed; a net left out of the map fails."""
        self.connections(part)
        renamed = []
        for net in part.nets:
            if net.lower() not in nets:
                raise NetlistError(f"{part.name}: net {net} is not mapped")
            renamed.append(nets[net.lower()])
        return " ".join([name or part.name] + renamed + [part.cell])

    def capacitance(self, name, net):
        """Capacitors of cell `name` on a net, in farads, the other plate anywhere."""
        net = net.lower()
        return sum(part.value for part in self.cell(name).elements
                   if part.name[0].lower() == "c" and net in (node.lower() for node in part.nets))


def size(part):
    """Width and length in um of a transistor card."""
    values = dict(part.params)
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{part.name} has no w and l")
    return number(values["w"]), number(values["l"])


# ----------------------------------------------------------------------------
# Node names
# ----------------------------------------------------------------------------

def node(netlist, path, net, extraction=None):
    """ngspice's name of a net inside a chain of instances.

    path lists (instance, cell) from the deck down, and net lies in the last
    cell. A net that is a port is followed up to the level that names it, so
    a port of the first cell fails. extraction is (cell, Netlist) when that
    cell simulates a flat extraction: below its instance the names are
    joined by '_', and the joined name must be a net of the extraction.
    """
    depth = len(path)
    while netlist.is_port(path[depth - 1][1], net):
        if depth == 1:
            raise NetlistError(f"{net} is a port of {path[0][1]}; name it in the deck")
        parent = netlist.instance(path[depth - 2][1], called=path[depth - 1][0])
        net = netlist.connection(parent, net)
        depth -= 1

    names = [instance for instance, _ in path[:depth]]
    cells = [cell.lower() for _, cell in path[:depth]]
    flat = extraction[0].lower() if extraction else None
    if flat in cells[:-1]:
        at = cells.index(flat)
        inner = "_".join(names[at + 1:] + [net])
        if inner.lower() not in extraction[1].nets(flat):
            raise NetlistError(f"the extraction of {flat} has no net {inner}")
        return ".".join(names[:at + 1] + [inner]).lower()
    if net.lower() not in netlist.nets(cells[-1]):
        raise NetlistError(f"{cells[-1]} has no net {net}")
    if flat == cells[-1] and net.lower() not in extraction[1].nets(flat):
        raise NetlistError(f"the extraction of {flat} has no net {net}")
    return ".".join(names + [net]).lower()
