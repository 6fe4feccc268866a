# ------------------------------------------------------------------------------------------------------------
# merge_units.py  Parallel drawn units merged into one device
# ------------------------------------------------------------------------------------------------------------
"""Reads Magic's flat extraction of a drawn block and writes the same circuit with every group of parallel
units (same model, nets, width and length) as one device of ng fingers. Every capacitor, poly resistor and
MIM capacitor is kept as drawn, and so is each tie that signoff gives a floating piece of metal or poly.

    python -m quarail.merge_units IN.spice OUT.spice
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KEPT_MODELS = ("rhigh", "rppd", "cap_cmim")
SUMMED = ("ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(ValueError):
    """A line of the extraction that the merge cannot read."""


# ============================================================================================================
# Values
# ============================================================================================================

def value(text: str) -> float:
    """A SPICE number with an optional scale suffix (1.48u, 0.136p, 4.12459n, 3e-15)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def fmt(x: float) -> str:
    return f"{x:.6g}"


# ============================================================================================================
# Devices
# ============================================================================================================

@dataclass
class Unit:
    """One drawn transistor: drain, gate, source, bulk, model, and its parameters in SI units."""

    name:   str
    nets:   tuple
    model:  str
    params: dict

    @property
    def dummy(self) -> bool:
        """All four terminals on one net: the device carries no current and adds no capacitance."""
        return len(set(self.nets)) == 1


@dataclass
class Device:
    """A group of parallel units, drain and source in the order of the group's first unit."""

    nets:   tuple
    model:  str
    w:      float
    l:      float
    units:  list = field(default_factory=list)
    sums:   dict = field(default_factory=dict)

    def add(self, unit: Unit) -> None:
        d, g, s, b = unit.nets
        flipped = (d, s) != (self.nets[0], self.nets[2])
        for key in SUMMED:
            # a unit drawn with drain and source the other way round brings its own ad as the group's as
            src = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
            self.sums[key] = self.sums.get(key, 0.0) + unit.params[src]
        self.units.append(unit.name)

    def line(self, index: int) -> str:
        d, g, s, b = self.nets
        ng = len(self.units)
        sums = " ".join(f"{k}={fmt(self.sums[k])}" for k in SUMMED)
        return (f"XM{index} {d} {g} {s} {b} {self.model} w={fmt(self.w * ng)} l={fmt(self.l)} ng={ng} {sums}"
                f" pre_layout=0")


def model_of(line: str) -> str:
    """The model of a subcircuit device line: its last word that is not a parameter."""
    words = [w for w in line.split()[1:] if "=" not in w]
    if len(words) < 3:
        raise MergeError(f"a device line with no model: {line!r}")
    return words[-1]


def parse_unit(line: str) -> Unit:
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"a device line with {len(words)} fields: {line!r}")
    name, nets, model, rest = words[0], tuple(words[1:5]), words[5], words[6:]
    if model not in MOS_MODELS:
        raise MergeError(f"{name}: model {model} is not one this merge knows")
    params = {}
    for word in rest:
        key, sep, text = word.partition("=")
        if not sep:
            raise MergeError(f"{name}: parameter {word!r} has no value")
        params[key.lower()] = value(text)
    for key in ("w", "l", *SUMMED):
        if key not in params:
            raise MergeError(f"{name}: no {key}")
    if params.get("m", 1.0) != 1.0 or params.get("ng", 1.0) != 1.0:
        raise MergeError(f"{name}: a unit with m or ng other than 1")
    return Unit(name, nets, model, params)


# ============================================================================================================
# Netlist
# ============================================================================================================

def check_two_terminal(line: str, n: int, what: str) -> None:
    """A capacitor or a tie: NAME A B VALUE, its value a number."""
    if len(line.split()) != 4:
        raise MergeError(f"line {n}: {what} that is not NAME A B VALUE: {line!r}")
    value(line.split()[3])


def merge(text: str) -> tuple[str, dict]:
    """The merged netlist and a count of what was done (units, dummies dropped, devices, capacitors)."""
    head, tail, caps, kept = [], [], [], []
    groups: dict[tuple, Device] = {}
    units = dummies = 0
    in_subckt = seen = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            (tail if groups or caps else head).append(raw)
            continue
        if line.startswith("+"):
            raise MergeError(f"line {n}: continuation lines are not read")
        low = line.lower()
        if low.startswith(".subckt"):
            if in_subckt:
                raise MergeError(f"line {n}: a second .subckt")
            in_subckt = seen = True
            head.append(raw)
        elif low.startswith(".ends"):
            in_subckt = False
            tail.append(raw)
        elif line[0] in "Xx" and model_of(line) in KEPT_MODELS:
            kept.append(raw)
        elif line[0] in "Xx":
            unit = parse_unit(line)
            units += 1
            if unit.dummy:
                dummies += 1
                continue
            d, g, s, b = unit.nets
            key = (unit.model, min(d, s), max(d, s), g, b, unit.params["w"], unit.params["l"])
            if key not in groups:
                groups[key] = Device(unit.nets, unit.model, unit.params["w"], unit.params["l"])
            groups[key].add(unit)
        elif line.startswith("Rfloat"):
            # signoff's tie of a floating piece (only capacitance, no device) to ground: a solver aid, so it is
            # made noiseless, else .noise lists it as a device of the cell
            check_two_terminal(line, n, "a floating-net tie")
            caps.append(line + " noisy=0")
        elif line[0] in "Cc":
            check_two_terminal(line, n, "a capacitor line")
            caps.append(raw)
        else:
            raise MergeError(f"line {n}: an element this merge does not read: {line!r}")
    if not seen:
        raise MergeError("no .subckt in the extraction")
    if in_subckt:
        raise MergeError("no .ends in the extraction")
    if not groups and not kept:
        raise MergeError("no devices in the extraction")

    devices = [dev.line(i) for i, dev in enumerate(groups.values())]
    note = (f"* {units} drawn units merged into {len(groups)} devices ({dummies} shorted dummies dropped),"
            f" {len(kept)} resistors and MIM capacitors and {len(caps)} capacitors kept; written by"
            f" quarail/merge_units.py")
    out = head[:1] + [note] + head[1:] + devices + kept + caps + tail
    counts = {"units": units, "dummies": dummies, "devices": len(groups), "kept": len(kept),
              "capacitors": len(caps)}
    return "\n".join(out) + "\n", counts


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m quarail.merge_units IN.spice OUT.spice", file=sys.stderr)
        return 2
    with open(argv[0], encoding="utf-8") as f:
        text, counts = merge(f.read())
    with open(argv[1], "w", encoding="utf-8") as f:
        f.write(text)
    print(f"merge_units: {counts['units']} units, {counts['dummies']} shorted dummies dropped,"
          f" {counts['devices']} devices, {counts['kept']} resistors and MIM capacitors,"
          f" {counts['capacitors']} capacitors -> {argv[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MergeError, OSError) as e:
        print(f"merge_units: {e}", file=sys.stderr)
        sys.exit(1)
