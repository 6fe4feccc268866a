# ------------------------------------------------------------------------------------------------------------
# noise.py  Input-referred noise grouped by circuit role
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass

from quarail.measure import MeasureError, post_folder, real

# ============================================================================================================
# Groups, in print order
# ============================================================================================================

INPUT_PAIRS    = "input pairs"
FOLD_SOURCES   = "fold sources"
FOLD_SINKS     = "fold sinks"
FOLD_CASCODES  = "fold cascodes"
COMP_OUTPUTS   = "compensation outputs and trim switches"
COMP_REPLICAS  = "compensation replicas"
TAILS          = "tails, switches and steering mirrors"
OPAMPS         = "op-amps (transistors)"
RESISTORS      = "resistors (Rf rhigh, Rz rppd)"
BIAS           = "qr_bias"
TRIM_INVERTERS = "trim inverters"
STEP_DAC       = "offset-step DAC"
DUMMIES        = "dummy devices"
OTHER          = "other (capacitor series resistance)"
UNRESOLVED     = "qr_input, role not resolved"
GROUPS = (INPUT_PAIRS, FOLD_SOURCES, FOLD_SINKS, FOLD_CASCODES, COMP_OUTPUTS, COMP_REPLICAS, TAILS, OPAMPS,
          RESISTORS, BIAS, TRIM_INVERTERS, STEP_DAC, DUMMIES, OTHER, UNRESOLVED)

# models and nets that tell the roles
MOS_MODELS      = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
FOLD_NODES      = {"ftp", "ftn", "fbp", "fbn"}
REPLICA_NODES   = {"rp", "rn"}
FEEDBACK_CELL   = "qr_rf"
RAW_NAME        = re.compile(r"noise_ch(\d+)_vicm_([-+0-9.e]+)\.raw")
RAILS           = {"vdd", "vss"}


@dataclass(frozen=True)
class Leaf:
    """One kit device: its instance path, model, the cell it sits in and its nets there."""
    path: str
    model: str
    cell: str
    nets: tuple


# ============================================================================================================
# Netlist
# ============================================================================================================

def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def _instance(tokens: list[str]) -> tuple[list[str], str]:
    """Nets and model of an X line: the model is the last token before the first parameter."""
    plain = [t for t in tokens[1:] if "=" not in t]
    if len(plain) < 2:
        raise MeasureError(f"instance line has no nets or no model: {' '.join(tokens)}")
    return plain[:-1], plain[-1]


def flatten(text: str) -> list[Leaf]:
    """Every kit device reached from the top level of a SPICE netlist, with its nets named inside its own cell."""
    # subcircuits and top-level instances
    cells: dict[str, tuple[list[str], list[list[str]]]] = {}
    top: list[list[str]] = []
    current = None
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None or len(tokens) < 2:
                raise MeasureError(f"unexpected .subckt: {line}")
            current = tokens[1]
            cells[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif tokens[0] == ".control":
            break
        elif tokens[0].startswith("x"):
            (cells[current][1] if current else top).append(tokens)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")

    # expand down to kit devices
    leaves: list[Leaf] = []

    def expand(lines, prefix, cell, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest too deep")
        for tokens in lines:
            nets, model = _instance(tokens)
            path = prefix + tokens[0]
            if model in cells:
                ports, body = cells[model]
                if len(ports) != len(nets):
                    raise MeasureError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
                expand(body, path + ".", model, depth + 1)
            else:
                leaves.append(Leaf(path, model, cell, tuple(nets)))

    expand(top, "", "", 0)
    return leaves


# ============================================================================================================
# Noise results
# ============================================================================================================

def read_raw(path: str) -> dict[str, float]:
    """An ASCII raw file of one point (ngspice's integrated noise): {vector name: value}."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err

    # header
    header = {}
    for i, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = i + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as err:
        raise MeasureError(f"{path}: header without variable or point count") from err
    if points != 1 or "real" not in header.get("Flags", ""):
        raise MeasureError(f"{path}: expected one real point, found {points} ({header.get('Flags')})")

    # variable names, then the one point
    names = []
    for line in lines[start:start + count]:
        match = re.match(r"\s*(\d+)\s+(.*\S)\s+\S+\s*$", line)
        if not match or int(match.group(1)) != len(names):
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(match.group(2))
    rest = lines[start + count:]
    if not rest or not rest[0].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section after {count} variables")
    fields = " ".join(rest[1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables")
    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            values[name] = real(float(field), name)
        except ValueError as err:
            raise MeasureError(f"{path}: value of {name} is not a number: {field!r}") from err
    return values


def device_totals(values: dict[str, float]) -> tuple[float, dict[str, float]]:
    """The total input-referred noise and each device's own total, keyed by the device's instance path.

    ngspice names a device's total inoise_total_<t>.<path>.<inner> and its sources by that name with a suffix, so
    a device total is a name that another name extends."""
    prefix = "v(inoise_total"
    total = None
    names = []
    for name in values:
        if name == prefix + ")":
            total = values[name]
        elif name.startswith(prefix + "_") and name.endswith(")"):
            names.append(name[len(prefix) + 1:-1])
    if total is None or total <= 0:
        raise MeasureError("no positive inoise_total in the noise results")
    ordered = sorted(names)
    devices = {}
    for i, name in enumerate(ordered):
        if i + 1 < len(ordered) and ordered[i + 1].startswith(name + "_"):
            kind, _, rest = name.partition(".")
            path, _, _inner = rest.rpartition(".")
            if not kind or not path:
                raise MeasureError(f"device noise name without a path: {name!r}")
            devices[path] = devices.get(path, 0.0) + values[f"{prefix}_{name})"] ** 2
    if not devices:
        raise MeasureError("no device totals in the noise results")
    return total, {path: math.sqrt(power) for path, power in devices.items()}


# ============================================================================================================
# Roles
# ============================================================================================================

def role(leaf: Leaf) -> str:
    """The group of one device, from its cell and its nets there.

    Roles follow the nets rather than the instance names, because a drawn block's extracted devices carry
    the extractor's names.
    """
    if leaf.model in RESISTOR_MODELS:
        return RESISTORS
    if leaf.model not in MOS_MODELS:
        return OTHER
    drain, gate, source = (leaf.nets + ("", "", ""))[:3]
    if leaf.cell == "qr_opamp":
        return OPAMPS
    if leaf.cell == "qr_bias":
        return BIAS
    if leaf.cell == "qr_step":
        return STEP_DAC
    if leaf.cell == "qr_fold":
        return {"pfold": FOLD_SOURCES, "nfold": FOLD_SINKS, "pcas": FOLD_CASCODES,
                "ncas": FOLD_CASCODES}.get(gate, OTHER)
    if leaf.cell != "qr_input":
        return OTHER
    # An extractor cannot tell drain from source, so either end counts.
    ends = {drain, source}
    if drain == source and (gate in RAILS or gate == drain):
        return DUMMIES
    if gate in ("inp", "inn"):
        return INPUT_PAIRS
    if ends & FOLD_NODES:
        return COMP_OUTPUTS
    if ends & REPLICA_NODES:
        return COMP_REPLICAS
    if gate in REPLICA_NODES:
        return COMP_OUTPUTS
    if gate in ("vswn", "vswp", "nb", "pb", "dsn", "dsp"):
        return TAILS
    if gate in ("t0", "t1", "t2", "t3"):
        return TRIM_INVERTERS
    return UNRESOLVED


@dataclass
class Table:
    total: float
    groups: dict
    unresolved: list
    unmatched: list

    def rest(self) -> float:
        """What the groups leave of the total, root sum of squares (0 when they close it)."""
        power = self.total ** 2 - sum(v ** 2 for v in self.groups.values())
        return math.sqrt(power) if power > 0 else 0.0


def table(values: dict[str, float], leaves: list[Leaf]) -> Table:
    total, devices = device_totals(values)
    by_path = {leaf.path: leaf for leaf in leaves}
    power = {group: 0.0 for group in GROUPS}
    unresolved, unmatched = [], []
    for path, noise in devices.items():
        leaf = by_path.get(path)
        if leaf is None:
            unmatched.append(path)
            continue
        group = role(leaf)
        if group == UNRESOLVED:
            unresolved.append(path)
        power[group] += noise ** 2
    return Table(total, {g: math.sqrt(p) for g, p in power.items()}, sorted(unresolved), sorted(unmatched))


def feedback_noise(values: dict[str, float], leaves: list[Leaf], channel: int) -> float:
    """The input-referred noise of one channel's feedback resistors (the qr_rf under its xchN instance).

    The kit's rhigh must make noise in .noise: a channel whose Rf make none fails, as does one with no Rf."""
    _, devices = device_totals(values)
    mark = f"xch{channel}."
    mine = [leaf.path for leaf in leaves if leaf.cell == FEEDBACK_CELL and mark in leaf.path + "."]
    if not mine:
        raise MeasureError(f"channel {channel}: no feedback resistor ({FEEDBACK_CELL}) in the netlist")
    power = sum(devices.get(path, 0.0) ** 2 for path in mine)
    if power <= 0:
        raise MeasureError(f"channel {channel}: the feedback resistors (rhigh) make no noise in .noise")
    return math.sqrt(power)


def report(result: Table, label: str) -> list[str]:
    lines = [f"noise contributions at {label}, 0.5-150 Hz, input-referred uVrms: total {result.total * 1e6:.4g}"]
    for group in GROUPS:
        if result.groups[group] > 0 or group not in (DUMMIES, OTHER, UNRESOLVED):
            lines.append(f"  {group}: {result.groups[group] * 1e6:.4g}")
    lines.append(f"  rest (devices not in the netlist read): {result.rest() * 1e6:.4g}")
    if result.unresolved:
        lines.append(f"  not resolved by role in qr_input: {' '.join(result.unresolved)}")
    if result.unmatched:
        lines.append(f"  noise of devices not found in the netlist: {' '.join(result.unmatched)}")
    return lines


# ============================================================================================================
# Post-run entry
# ============================================================================================================

def main(argv: list[str]) -> int:
    folder = post_folder(argv)
    if not folder:
        return 1
    try:
        text = ""
        for name in ("cells.spice", "run.sp"):
            with open(os.path.join(folder, name), encoding="utf-8") as handle:
                text += handle.read() + "\n"
        leaves = flatten(text)
        raws = [m for m in map(RAW_NAME.fullmatch, sorted(os.listdir(folder))) if m]
        if not raws:
            raise MeasureError(f"no noise_ch*_vicm_*.raw in {folder}")
        for match in raws:
            raw, (channel, vicm) = match.group(0), match.groups()
            values = read_raw(os.path.join(folder, raw))
            rf = feedback_noise(values, leaves, int(channel))
            for line in report(table(values, leaves), f"channel {channel}, VICM {vicm} V"):
                print(line)
            print(f"  of which the channel's own Rf: {rf * 1e6:.4g}")
    except (OSError, MeasureError) as err:
        print(f"ERROR: noise table: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
