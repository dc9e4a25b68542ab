"""The MOS devices of a SPICE deck, with the flat names under which ngspice knows them and their nets."""

import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(Exception):
    pass


KIT_PREFIX = "sky130_fd_pr__"
GROUND = {"0", "gnd"}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass
class Device:
    path: str           # xdut.xch.xina.xota_p.xm1
    model: str          # sky130_fd_pr__pfet_01v8_lvt
    polarity: int       # +1 nfet, -1 pfet
    drain: str
    gate: str
    source: str
    bulk: str
    cells: list         # subcircuit names from the top down, the innermost last

    @property
    def name(self):
        return self.path.rsplit(".", 1)[-1]

    @property
    def cell(self):
        return self.cells[-1]

    def vector(self, quantity):
        """The ngspice vector of a device quantity: the kit wraps one m-element in each device subcircuit."""
        return f"@m.{self.path}.m{self.model}[{quantity}]"


def node_vector(net):
    return None if net in GROUND else f"v({net})"


QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


def logical_lines(text):
    """Lines in lower case with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]\s|\s[;$]$", line)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return [line.lower() for line in lines]


def _instance(line):
    tokens = [token for token in QUOTED.sub("''", line).split() if "=" not in token and token != "''"]
    if len(tokens) < 2:
        raise NetlistError(f"garbled instance line '{line}'")
    return Instance(tokens[0], tokens[1:-1], tokens[-1])


def read_deck(path, root=".", title=True, skip=()):
    """Subcircuits and top-level instances of a deck and everything it includes but skip.

    Relative includes are taken from root, as signoff takes them from the project root.
    """
    subcircuits = {}
    top = []
    seen = {(Path(root) / name).resolve() for name in skip}
    _read(Path(path), Path(root), subcircuits, top, seen, title)
    return subcircuits, top


def _read(path, root, subcircuits, top, seen, title=False):
    resolved = path if path.is_absolute() else root / path
    if resolved.resolve() in seen:
        return
    if not resolved.is_file():
        raise NetlistError(f"{path} does not exist")
    seen.add(resolved.resolve())
    text = resolved.read_text(errors="replace")
    if title:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    lines = logical_lines(text)
    current = None
    for line in lines:
        if line.startswith(".control"):
            current = "control"
            continue
        if current == "control":
            if line.startswith(".endc"):
                current = None
            continue
        if line.startswith(".include") or line.startswith(".inc "):
            target = line.split(None, 1)[1].strip().strip("'\"")
            _read(Path(target), root, subcircuits, top, seen)
            continue
        if line.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"nested .subckt in {path}: '{line}'")
            tokens = [token for token in line.split()[1:] if "=" not in token and token != "params:"]
            if not tokens:
                raise NetlistError(f"garbled .subckt line in {path}: '{line}'")
            current = Subcircuit(tokens[0], tokens[1:], [])
            continue
        if line.startswith(".ends"):
            if not isinstance(current, Subcircuit):
                raise NetlistError(f".ends without .subckt in {path}")
            subcircuits[current.name] = current
            current = None
            continue
        if line.startswith("x"):
            instance = _instance(line)
            (current.instances if isinstance(current, Subcircuit) else top).append(instance)
        elif line.startswith("m"):
            raise NetlistError(f"MOS element outside a kit device subcircuit in {path}: '{line}'")
    if isinstance(current, Subcircuit):
        raise NetlistError(f".subckt {current.name} in {path} has no .ends")


def read_cells(paths):
    """Subcircuits of leaf-cell netlists."""
    subcircuits = {}
    for path in paths:
        found, top = read_deck(path, title=False)
        if top:
            raise NetlistError(f"{path} instantiates {top[0].name} outside a subcircuit")
        subcircuits.update(found)
    return subcircuits


def devices(subcircuits, top):
    """Every MOS under the top-level instances, in netlist order."""
    found = []
    for instance in top:
        _expand(instance, "", {}, [], subcircuits, found, 0)
    if not found:
        raise NetlistError("the deck holds no MOS device")
    return found


def _expand(instance, prefix, nets, cells, subcircuits, found, depth):
    if depth > 32:
        raise NetlistError(f"subcircuits nest deeper than 32 levels at {prefix}{instance.name}")
    path = f"{prefix}{instance.name}"

    def outer(node):
        if node in GROUND:
            return "0"
        return nets.get(node, f"{prefix}{node}")

    if instance.model.startswith(KIT_PREFIX):
        polarity = {"nfet": 1, "pfet": -1}.get(instance.model[len(KIT_PREFIX):][:4])
        if polarity is None:
            return
        if len(instance.nodes) != 4:
            raise NetlistError(f"{path} is a MOS with {len(instance.nodes)} nodes")
        drain, gate, source, bulk = (outer(node) for node in instance.nodes)
        found.append(Device(path, instance.model, polarity, drain, gate, source, bulk, list(cells)))
        return
    subcircuit = subcircuits.get(instance.model)
    if subcircuit is None:
        raise NetlistError(f"{path} instantiates {instance.model}, which no file defines")
    if len(subcircuit.ports) != len(instance.nodes):
        raise NetlistError(f"{path} connects {len(instance.nodes)} nodes to {instance.model}, "
                           f"which has {len(subcircuit.ports)} ports")
    inner = {port: outer(node) for port, node in zip(subcircuit.ports, instance.nodes)}
    for child in subcircuit.instances:
        _expand(child, f"{path}.", inner, cells + [instance.model], subcircuits, found, depth + 1)
