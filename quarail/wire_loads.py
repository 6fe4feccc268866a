# ------------------------------------------------------------------------------------------------------------
# wire_loads.py  Estimated wire loads against the assembled extraction
# ------------------------------------------------------------------------------------------------------------
"""Each wire load that the hand-written SPICE levels estimate (a capacitor named cw*) against the wiring that
the assembled macro's extraction shows on the same net.

The wiring on a net is the capacitance that Magic's extraction of the whole macro puts on it, less what each
leaf's own extraction already puts on the leaf port that the net joins (the simulated netlists carry that
part). An estimate below the wiring of any instance of its net is low: the run prints it and exits 1.

    python -m quarail.wire_loads MACRO.spice LVS.spice LEAF_DIR LEVEL.spice ...

MACRO.spice is Magic's flat extraction of the macro (nets named as the schematic's, instance path and net
joined by '_'), LVS.spice the hierarchy it was matched against, LEAF_DIR holds each leaf's own extraction
(CELL.spice), and the levels carry the estimates. Missing files, unparsed values, an estimate on a net that
the hierarchy does not reach and a net that the extraction does not hold all raise.
"""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass, field
from typing import Callable

from quarail.lvs_netlist import logical_lines

TOP = "quarail"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class WireLoadError(ValueError):
    """A file is missing or garbled, or a net cannot be followed."""


def value(text: str, where: str) -> float:
    m = NUMBER.match(text)
    if not m:
        raise WireLoadError(f"{where}: not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS.get(m.group(2).lower(), 1.0)


def read(path: str) -> str:
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise WireLoadError(f"{path}: {e.strerror}") from None


# ============================================================================================================
# Netlists
# ============================================================================================================

@dataclass
class Subckt:
    ports: list[str]
    instances: list[tuple[str, list[str], str]] = field(default_factory=list)
    capacitors: list[tuple[str, str, str, float]] = field(default_factory=list)


def subcircuits(text: str, name: str) -> dict[str, Subckt]:
    """Every .subckt of a netlist: ports, X instances (name, nets, cell) and C elements (name, a, b, farads)."""
    cells: dict[str, Subckt] = {}
    current = None
    for n, line in enumerate(logical_lines(text), 1):
        line = line.strip()
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1]
            cells[current] = Subckt(ports=fields[2:])
        elif word == ".ends":
            current = None
        elif current is None:
            continue
        elif word.startswith("x"):
            nodes = [f for f in fields[1:] if "=" not in f]
            cells[current].instances.append((fields[0], nodes[:-1], nodes[-1]))
        elif word.startswith("c"):
            if len(fields) < 4:
                raise WireLoadError(f"{name}:{n}: a capacitor needs two nodes and a value: {line!r}")
            cells[current].capacitors.append((fields[0], fields[1], fields[2], value(fields[3], f"{name}:{n}")))
    if not cells:
        raise WireLoadError(f"{name}: no .subckt")
    return cells


def flat_nets(cells: dict[str, Subckt], top: str = TOP):
    """Each (cell, net) of the hierarchy under `top`: the flat names of its instances, and the leaf ports that each
    flat net joins. Flat names are the instance path and the net joined by '_', in lower case; a net that reaches
    the top's ports keeps the port's name."""
    if top not in cells:
        raise WireLoadError(f"no .subckt {top}")
    names: dict[tuple[str, str], list[str]] = {}
    leaf_ports: dict[str, list[tuple[str, str]]] = {}

    def walk(cell: str, prefix: str, binding: dict[str, str]) -> None:
        sub = cells[cell]
        nets = set(sub.ports)
        for _, nodes, _ in sub.instances:
            nets.update(nodes)
        for _, a, b, _ in sub.capacitors:
            nets.update((a, b))
        for net in nets:
            flat = binding.get(net, (prefix + net).lower())
            names.setdefault((cell, net), []).append(flat)
        for inst, nodes, child in sub.instances:
            if child not in cells:
                continue
            ports = cells[child].ports
            if len(ports) != len(nodes):
                raise WireLoadError(f"{cell}: {inst} has {len(nodes)} nets, {child} {len(ports)} ports")
            resolved = [binding.get(net, (prefix + net).lower()) for net in nodes]
            if _is_leaf(cells, child):
                for port, flat in zip(ports, resolved):
                    leaf_ports.setdefault(flat.lower(), []).append((child, port))
            else:
                walk(child, f"{prefix}{inst}_", dict(zip(ports, resolved)))

    walk(top, "", {p: p for p in cells[top].ports})
    return names, leaf_ports


def _is_leaf(cells: dict[str, Subckt], cell: str) -> bool:
    """A leaf instantiates no subcircuit of the same file."""
    return not any(child in cells for _, _, child in cells[cell].instances)


def net_capacitance(cells: dict[str, Subckt], cell: str) -> dict[str, float]:
    """Total capacitance on each net of one flat extracted cell, in farads (net names in lower case)."""
    totals: dict[str, float] = {}
    for _, a, b, c in cells[cell].capacitors:
        for net in {a.lower(), b.lower()}:
            totals[net] = totals.get(net, 0.0) + c
    return totals


# ============================================================================================================
# Comparison
# ============================================================================================================

@dataclass
class Load:
    elements: list[str]
    estimate: float
    wiring: dict[str, float]

    @property
    def worst(self) -> tuple[str, float]:
        return max(self.wiring.items(), key=lambda item: item[1])

    @property
    def low(self) -> bool:
        return self.worst[1] > self.estimate


def estimates(levels: dict[str, str]) -> list[tuple[str, str, str, float]]:
    """(cell, element, net, farads) of every cw* capacitor in the levels; its other node must be VSS."""
    out = []
    for name, text in levels.items():
        for cell, sub in subcircuits(text, name).items():
            for element, a, b, c in sub.capacitors:
                if not element.lower().startswith("cw"):
                    continue
                if b.upper() != "VSS":
                    raise WireLoadError(f"{name}: {element} is not a load to VSS")
                out.append((cell, element, a, c))
    if not out:
        raise WireLoadError("the levels hold no estimated wire load")
    return out


def compare(macro_text: str, lvs_text: str, leaf_text: Callable[[str], str | None],
            levels: dict[str, str]) -> list[Load]:
    """One load a net: the estimates that land on it (in every level) summed, against the wiring of each of
    its instances. leaf_text gives each leaf's own extraction by name (None where there is none)."""
    hierarchy = subcircuits(lvs_text, "LVS netlist")
    names, leaf_ports = flat_nets(hierarchy)
    macro = subcircuits(macro_text, "macro extraction")
    if TOP not in macro:
        raise WireLoadError(f"the macro extraction holds no .subckt {TOP}")
    total = net_capacitance(macro, TOP)
    own: dict[str, dict[str, float]] = {}
    for leaf in sorted({leaf for ports in leaf_ports.values() for leaf, _ in ports}):
        text = leaf_text(leaf)
        if text is None:
            raise WireLoadError(f"no extraction of leaf {leaf}")
        own[leaf] = net_capacitance(subcircuits(text, f"{leaf} extraction"), leaf)

    groups: dict[tuple[str, ...], Load] = {}
    for cell, element, net, estimate in estimates(levels):
        if (cell, net) not in names:
            raise WireLoadError(f"{cell}.{element}: net {net} is not in the hierarchy under {TOP}")
        flats = tuple(sorted(name.lower() for name in names[(cell, net)]))
        if flats not in groups:
            wiring = {}
            for flat in names[(cell, net)]:
                key = flat.lower()
                if key not in total:
                    raise WireLoadError(f"{cell}.{element}: the macro extraction has no net {flat}")
                leaves = 0.0
                for leaf, port in leaf_ports.get(key, []):
                    leaves += own[leaf].get(port.lower(), 0.0)
                wiring[flat] = total[key] - leaves
            groups[flats] = Load([], 0.0, wiring)
        groups[flats].elements.append(f"{cell}.{element}")
        groups[flats].estimate += estimate
    return list(groups.values())


def report(loads: list[Load]) -> list[str]:
    lines = [f"{'estimate':<36} {'fF':>6} {'wiring fF':>10}  instances"]
    for load in loads:
        flat, worst = load.worst
        each = ", ".join(f"{name} {c * 1e15:.1f}" for name, c in sorted(load.wiring.items()))
        flag = "  LOW" if load.low else ""
        lines.append(f"{' + '.join(load.elements):<36} {load.estimate * 1e15:>6.1f} {worst * 1e15:>10.1f}  {each}{flag}")
    lines.append(f"wire_loads_low = {sum(load.low for load in loads)}")
    return lines


def main(argv: list[str]) -> int:
    if len(argv) < 4:
        print("usage: python -m quarail.wire_loads MACRO.spice LVS.spice LEAF_DIR LEVEL.spice ...", file=sys.stderr)
        return 2
    macro, lvs, leaf_dir, *level_paths = argv
    try:
        levels = {path: read(path) for path in level_paths}
        loads = compare(read(macro), read(lvs), lambda leaf: read(os.path.join(leaf_dir, f"{leaf}.spice")), levels)
    except WireLoadError as e:
        print(f"wire_loads: {e}", file=sys.stderr)
        return 1
    for line in report(loads):
        print(line)
    return 1 if any(load.low for load in loads) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
