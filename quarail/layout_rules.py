# ------------------------------------------------------------------------------------------------------------
# layout_rules.py  LU.b and wide-metal spacing measured on a GDS
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from typing import Optional

import klayout.db as db


# ============================================================================================================
# Kit layers and rules
# ============================================================================================================

# GDS layer and datatype, from the kit's sg13g2.lyp and layers_def.drc
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# sg13g2_tech_default.json: LU_b
LUB_LIMIT_UM = 20.0


@dataclass(frozen=True)
class WideRule:
    name:     str
    layer:    str
    space_um: float
    width_um: float
    run_um:   float
    excluded: Optional[tuple] = None


# sg13g2_tech_default.json: M1_e, M1_f, Mn_e, Mn_f, TM2_bR (each with its _w and _cr)
WIDE_RULES = (
    WideRule("M1.e",   "Metal1",    0.22, 0.30,  1.0),
    WideRule("M1.f",   "Metal1",    0.60, 10.0, 10.0),
    *(WideRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39,  1.0) for n in (2, 3, 4, 5)),
    *(WideRule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in (2, 3, 4, 5)),
    WideRule("TM2.bR", "TopMetal2", 5.0,  5.0,  50.0, excluded=IND),
)

# Every pair closer than this many times its rule's space is reported with its margin.
MARGIN_WINDOW = 2.0

# An inscribed 256-gon stands in for the circle round a tie. It falls short by at most 1.5 nm at 20 um, so a
# point on the limit may be flagged but is never missed.
CIRCLE_POINTS = 256


class LayoutRuleError(Exception):
    """The layout could not be measured."""


# ============================================================================================================
# Reading the layout
# ============================================================================================================

def read_layout(path: str, cell_name: Optional[str] = None) -> tuple[db.Layout, db.Cell]:
    if not os.path.isfile(path):
        raise LayoutRuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: not a readable layout ({error})") from None
    return layout, top_cell(layout, cell_name, path)


def top_cell(layout: db.Layout, cell_name: Optional[str] = None, source: str = "layout") -> db.Cell:
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutRuleError(f"{source}: no cell {cell_name}")
        return cell
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutRuleError(f"{source}: no top cell")
    if len(tops) > 1:
        names = " ".join(c.name for c in tops[:5])
        raise LayoutRuleError(f"{source}: {len(tops)} top cells ({names} ...); name the cell")
    return tops[0]


def shapes(layout: db.Layout, cell: db.Cell, layer: tuple) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout: db.Layout, um: float) -> int:
    return int(round(um / layout.dbu))


def place(layout: db.Layout, box: db.Box) -> str:
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


# ============================================================================================================
# LU.b: N+ active in PWell within 20 um of a substrate tie
# ============================================================================================================

@dataclass
class Latchup:
    worst_um:     float
    violations:   int
    areas_beyond: int
    worst_at:     str
    nplus_areas:  int
    ties:         int


def substrate_regions(layout: db.Layout, cell: db.Cell) -> tuple[db.Region, db.Region]:
    """N+ active in PWell and the substrate ties, as ihp-sg13g2.drc derives nact_fet and ptap."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    gap = max(1, to_dbu(layout, 0.001))

    # pwell, nactiv, pactiv
    digisub = shapes(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-gap)
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, PWELL_BLOCK) - shapes(layout, cell, NWELL) - digisub_gap
    nactiv = activ - (psd + shapes(layout, cell, NSD_BLOCK)).merged()
    pactiv = activ & psd

    # The kit's ptap needs no contact. A P+ area ties the substrate only through a contact, so one
    # without is not counted as a tie here.
    ptap = pactiv & pwell
    ties = ptap.interacting(shapes(layout, cell, CONT) & ptap)
    return (nactiv & pwell).merged(), ties.merged()


def circle(radius: int) -> db.Polygon:
    inner = radius - 1
    points = [db.Point(int(round(inner * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                       int(round(inner * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def beyond(nplus: db.Region, ties: db.Region, distance: int) -> db.Region:
    """The parts of the N+ active farther than `distance` (dbu) from every tie."""
    if distance <= 1:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(distance))


def latchup(layout: db.Layout, cell: db.Cell, nplus_free: bool = False) -> Latchup:
    """LU.b. A cell drawn without N+ active outside NWell (nplus_free) has nothing to measure, and any N+ found
    in it is an error; in every other cell, no N+ at all means a GDS that was not read right."""
    nplus, ties = substrate_regions(layout, cell)
    if nplus_free:
        if not nplus.is_empty():
            raise LayoutRuleError(f"{cell.name}: {nplus.count()} N+ areas outside NWell in a cell declared free of them")
        return Latchup(worst_um=0.0, violations=0, areas_beyond=0, worst_at="none", nplus_areas=0,
                       ties=ties.count())
    if nplus.is_empty():
        raise LayoutRuleError(f"{cell.name}: no N+ active outside NWell")
    if ties.is_empty():
        raise LayoutRuleError(f"{cell.name}: N+ active outside NWell ({nplus.count()} areas) and no substrate tie")

    limit = to_dbu(layout, LUB_LIMIT_UM)
    outside = beyond(nplus, ties, limit)

    # bracket the worst distance
    low, high = 0, limit
    if not outside.is_empty():
        reach = nplus.bbox() + ties.bbox()
        ceiling = int(math.hypot(reach.width(), reach.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
        low, high = limit, min(2 * limit, ceiling)
        while not beyond(nplus, ties, high).is_empty():
            if high >= ceiling:
                raise LayoutRuleError(f"{cell.name}: N+ active beyond the layout's own extent from every tie")
            low, high = high, min(2 * high, ceiling)

    # bisection to 2 dbu
    worst_region = outside if not outside.is_empty() else nplus
    while high - low > 2:
        middle = (low + high) // 2
        left = beyond(nplus, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, worst_region = middle, left

    return Latchup(worst_um=high * layout.dbu,
                   violations=outside.count(),
                   areas_beyond=nplus.interacting(outside).count() if not outside.is_empty() else 0,
                   worst_at=place(layout, worst_region.bbox()),
                   nplus_areas=nplus.count(),
                   ties=ties.count())


# ============================================================================================================
# Wide-metal spacing: M1.e, M1.f, Mn.e, Mn.f, TM2.bR
# ============================================================================================================

@dataclass
class SpaceCheck:
    rule:           WideRule
    violations:     int
    least_space_um: Optional[float]
    least_at:       str

    @property
    def margin_um(self) -> Optional[float]:
        if self.least_space_um is None:
            return None
        return self.least_space_um - self.rule.space_um


def wide_pairs(layout: db.Layout, metal: db.Region, excluded: db.Region, rule: WideRule,
               distance: int) -> db.EdgePairs:
    """Edge pairs closer than `distance` (dbu) between the metal and its wide parts, as the kit's deck pairs them."""
    half = to_dbu(layout, rule.width_um / 2)
    wide = (metal - excluded).sized(-half).sized(half)
    if wide.is_empty():
        return db.EdgePairs()
    run = to_dbu(layout, rule.run_um) + max(1, to_dbu(layout, 0.001))

    # Measure without shielding. A wide line's own edge lies on its wide part's edge and shields it, so the
    # kit's deck (shielded, KLayout's default) finds no pair of two wide lines at all, only narrow-to-wide.
    return metal.separation_check(wide, distance, False, db.Region.Euclidian, None, run, None, False)


def wide_space(layout: db.Layout, cell: db.Cell) -> list[SpaceCheck]:
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if metals["Metal1"].is_empty():
        raise LayoutRuleError(f"{cell.name}: no Metal1")

    checks = []
    for rule in WIDE_RULES:
        metal = metals[rule.layer]
        excluded = shapes(layout, cell, rule.excluded) if rule.excluded else db.Region()
        space = to_dbu(layout, rule.space_um)

        # violation markers, one for each gap
        markers = wide_pairs(layout, metal, excluded, rule, space).polygons().merged()

        # margin over a wider window
        least, least_at = None, ""
        for pair in wide_pairs(layout, metal, excluded, rule, int(MARGIN_WINDOW * space)).each():
            if least is None or pair.distance() < least:
                least, least_at = pair.distance(), place(layout, pair.bbox())

        checks.append(SpaceCheck(rule=rule,
                                 violations=markers.count(),
                                 least_space_um=None if least is None else least * layout.dbu,
                                 least_at=least_at))
    return checks


# ============================================================================================================
# Report
# ============================================================================================================

def report(layout: db.Layout, cell: db.Cell, nplus_free: bool = False) -> list[str]:
    lub = latchup(layout, cell, nplus_free)
    spaces = wide_space(layout, cell)

    lines = [f"lub_worst_um = {lub.worst_um:.3f}",
             f"lub_violations = {lub.violations}",
             f"LU.b: {lub.nplus_areas} N+ areas in PWell, {lub.ties} substrate ties; worst N+ point near {lub.worst_at}",
             f"LU.b: {lub.violations} N+ pieces in {lub.areas_beyond} areas lie beyond {LUB_LIMIT_UM:g} um"]

    lines.append(f"wide_space_violations = {sum(c.violations for c in spaces)}")
    measured = [c for c in spaces if c.margin_um is not None]
    if measured:
        worst = min(measured, key=lambda c: c.margin_um)
        lines.append(f"wide_space_worst_margin_um = {worst.margin_um:.3f}")
        lines.append(f"wide space: worst {worst.rule.name} on {worst.rule.layer}, {worst.least_space_um:.3f} um "
                     f"against {worst.rule.space_um:g} um, near {worst.least_at}")
    else:
        lines.append(f"wide space: no wide-line pair within {MARGIN_WINDOW:g} times its rule's space")
    for check in spaces:
        if check.margin_um is not None:
            lines.append(f"{check.rule.name} {check.rule.layer}: violations {check.violations}, least space "
                         f"{check.least_space_um:.3f} um (rule {check.rule.space_um:g} um) near {check.least_at}")
    return lines


def main(argv: Optional[list[str]] = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m quarail.layout_rules",
                                     description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--nplus-free", action="store_true",
                        help="the cell is drawn without N+ active outside NWell (LU.b has nothing to measure)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_layout(arguments.gds, arguments.cell)
        lines = report(layout, cell, arguments.nplus_free)
    except LayoutRuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
