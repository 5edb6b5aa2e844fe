"""Kit standard cells with their resistor networks shorted and every capacitance kept."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"


class KitCellError(RuntimeError):
    pass


_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _value(text, where):
    match = _VALUE.match(text)
    suffix = match[2].lower() if match else None
    if not match or suffix not in _SCALE:
        raise KitCellError(f"{where}: {text!r} is not a value")
    return float(match[1]) * _SCALE[suffix]


def read_subcircuits(text):
    """Every .subckt of a netlist as name -> (ports, element lines), with continuations joined and $ comments cut."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitCellError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))

    found = {}
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise KitCellError(f"line {number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise KitCellError(f"line {number}: .subckt with no name")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise KitCellError(f"line {number}: .ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append((number, words))
        elif keyword.startswith("."):
            continue
        else:
            raise KitCellError(f"line {number}: element outside a subcircuit: {line}")
    if current is not None:
        raise KitCellError(f"subcircuit {current[0]} has no .ends")
    return found


class _Nets:
    """Union of nets joined by resistors; a cell port names its group."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = {port.lower(): port for port in ports}

    def find(self, net):
        net = net.lower()
        self.parent.setdefault(net, net)
        root = net
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[net] != root:
            self.parent[net], net = root, self.parent[net]
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        # keep a port as the name of the group
        if b in self.ports and a not in self.ports:
            a, b = b, a
        elif a in self.ports and b in self.ports:
            raise KitCellError(f"ports {self.ports[a]} and {self.ports[b]} are joined by a resistor")
        self.parent[b] = a

    def name(self, net):
        root = self.find(net)
        return self.ports.get(root, root)


def capacitance_only(cell, subcircuits):
    """The cell flattened, each resistor a short, parallel capacitors summed, devices renamed N for OSDI."""
    if cell not in subcircuits:
        raise KitCellError(f"no subcircuit {cell} in the kit netlist")
    ports, elements = subcircuits[cell]
    nets = _Nets(ports)
    devices, capacitors = [], []

    def add_capacitor(a, b, value):
        capacitors.append((a, b, value))

    for number, words in elements:
        kind = words[0][0].lower()
        if kind == "m":
            if len(words) < 6:
                raise KitCellError(f"{cell} line {number}: device with too few nodes")
            sizes = [word for word in words[6:] if word.lower().startswith(("l=", "nfin="))]
            if len(sizes) != 2:
                raise KitCellError(f"{cell} line {number}: device without l and nfin")
            devices.append((words[0], words[1:5], words[5], sizes))
        elif kind == "c":
            if len(words) < 4:
                raise KitCellError(f"{cell} line {number}: capacitor with too few fields")
            add_capacitor(words[1], words[2], _value(words[3], f"{cell} line {number}"))
        elif kind == "r":
            if len(words) < 4:
                raise KitCellError(f"{cell} line {number}: resistor with too few fields")
            _value(words[3], f"{cell} line {number}")
            nets.join(words[1], words[2])
        elif kind == "x":
            child = words[-1]
            if child not in subcircuits:
                raise KitCellError(f"{cell} line {number}: no subcircuit {child}")
            child_ports, child_elements = subcircuits[child]
            nodes = words[1:-1]
            if len(nodes) != len(child_ports):
                raise KitCellError(f"{cell} line {number}: {len(nodes)} nodes for the {len(child_ports)} ports of {child}")
            mapping = {port.lower(): node for port, node in zip(child_ports, nodes)}

            def local(node, instance=words[0]):
                return mapping.get(node.lower(), f"{instance}.{node}")

            for child_number, child_words in child_elements:
                child_kind = child_words[0][0].lower()
                if child_kind == "r" and len(child_words) >= 4:
                    _value(child_words[3], f"{child} line {child_number}")
                    nets.join(local(child_words[1]), local(child_words[2]))
                elif child_kind == "c" and len(child_words) >= 4:
                    add_capacitor(local(child_words[1]), local(child_words[2]),
                                  _value(child_words[3], f"{child} line {child_number}"))
                else:
                    raise KitCellError(f"{child} line {child_number}: only R and C elements are expected: {' '.join(child_words)}")
        else:
            raise KitCellError(f"{cell} line {number}: unexpected element {words[0]}")

    # merged nets: short names for the internal ones
    short = {}

    def net(node):
        name = nets.name(node)
        if name in ports:
            return name
        return short.setdefault(name, f"n{len(short) + 1}")

    text = [f"* {cell}, resistors shorted, capacitances kept; made by dllbench/kitcells.py from the kit netlist",
            f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, sizes in devices:
        text.append(f"N{name} {' '.join(net(node) for node in nodes)} {model} {' '.join(size.lower() for size in sizes)}")

    summed = defaultdict(float)
    for a, b, value in capacitors:
        a, b = net(a), net(b)
        if a != b:
            summed[tuple(sorted((a, b)))] += value
    for index, ((a, b), value) in enumerate(sorted(summed.items()), start=1):
        text.append(f"C{index} {a} {b} {value:.6g}")
    text.append(f".ends {cell}")
    return "\n".join(text) + "\n"


def kit_netlist(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise KitCellError("PDK_ROOT is not set")
    path = Path(root) / KIT_NETLIST
    if not path.is_file():
        raise KitCellError(f"no kit netlist at {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        source = args.netlist or kit_netlist()
        subcircuits = read_subcircuits(source.read_text(errors="replace"))
        args.out.mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            (args.out / f"{cell}.sp").write_text(capacitance_only(cell, subcircuits))
    except (KitCellError, OSError) as error:
        print(f"kitcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
