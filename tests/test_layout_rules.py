# ------------------------------------------------------------------------------------------------------------
# test_layout_rules.py  Tests of LU.b and wide-metal spacing
# ------------------------------------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from quarail import layout_rules as rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ============================================================================================================
# Drawing
# ============================================================================================================

LAYERS = {"activ": (1, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "ind": (27, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


class Drawing:
    def __init__(self, name="qr_input"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
        return self

    def tie(self, x, y, contact=True):
        self.box("activ", x, y, x + 1, y + 1).box("psd", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
        if contact:
            self.box("cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        return self

    def nplus(self, x1, y1, x2, y2):
        return self.box("activ", x1, y1, x2, y2)

    def pair(self, layer, x, y, width, length, space, other_width=None):
        """Two vertical lines side by side, the second `space` to the right of the first."""
        other_width = width if other_width is None else other_width
        return self.box(layer, x, y, x + width, y + length).box(layer, x + width + space, y,
                                                                x + width + space + other_width, y + length)

    def write(self, folder):
        path = os.path.join(str(folder), "case.gds")
        self.layout.write(path)
        return path


def clean():
    """A tie, N+ whose far end is 3 um from it, and a narrow Metal1 line."""
    return Drawing().tie(0, 0).nplus(3, 0, 4, 1).box("Metal1", 0, 5, 0.2, 10)


def lub(drawing):
    return rules.latchup(drawing.layout, drawing.cell)


def space(drawing):
    checks = rules.wide_space(drawing.layout, drawing.cell)
    margins = [c.margin_um for c in checks if c.margin_um is not None]
    return sum(c.violations for c in checks), (min(margins) if margins else None)


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "quarail.layout_rules", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ============================================================================================================
# The kit's own numbers
# ============================================================================================================

KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech")


def test_layers_match_the_kit_layer_properties():
    text = open(os.path.join(KIT, "sg13g2.lyp")).read()
    kit = {name: tuple(int(n) for n in source.split("/"))
           for name, source in re.findall(r"<name>(\S+)</name>\s*<source>(\d+/\d+)", text)}
    ours = {"Activ.drawing": rules.ACTIV, "Cont.drawing": rules.CONT, "nSD.block": rules.NSD_BLOCK,
            "pSD.drawing": rules.PSD, "IND.drawing": rules.IND, "NWell.drawing": rules.NWELL,
            "PWell.block": rules.PWELL_BLOCK, "DigiSub.drawing": rules.DIGISUB,
            **{f"{name}.drawing": layer for name, layer in rules.METALS.items()}}
    assert {name: kit[name] for name in ours} == ours


def test_rules_match_the_kit_rule_values():
    values = json.load(open(os.path.join(KIT, "drc", "rule_decks", "sg13g2_tech_default.json")))["drc_rules"]
    assert rules.LUB_LIMIT_UM == values["LU_b"]
    for rule in rules.WIDE_RULES:
        key = {"M1": "M1", "TM2": "TM2"}.get(rule.name.split(".")[0], "Mn") + "_" + rule.name.split(".")[1]
        assert (rule.space_um, rule.width_um, rule.run_um) == (values[key], values[key + "_w"], values[key + "_cr"])
    assert sorted({r.layer for r in rules.WIDE_RULES}) == sorted(rules.METALS)


# ============================================================================================================
# LU.b
# ============================================================================================================

def test_clean_layout_from_the_command_line(tmp_path):
    code, figures, _ = run(clean().write(tmp_path), "qr_input")
    assert code == 0
    assert figures["lub_worst_um"] == pytest.approx(3.0, abs=0.01)
    assert figures["lub_violations"] == 0
    assert figures["wide_space_violations"] == 0
    assert "wide_space_worst_margin_um" not in figures


def test_violations_from_the_command_line(tmp_path):
    drawing = clean().nplus(20, 0, 31, 1).pair("Metal1", 10, 0, 0.5, 5, 0.20)
    code, figures, _ = run(drawing.write(tmp_path))
    assert code == 0
    assert figures == {"lub_worst_um": pytest.approx(30.0, abs=0.01), "lub_violations": 1,
                       "wide_space_violations": 1, "wide_space_worst_margin_um": pytest.approx(-0.02, abs=1e-6)}


def test_nplus_beyond_the_limit_in_line():
    # far end of the N+ 30 um from the tie's edge
    result = lub(clean().nplus(20, 0, 31, 1))
    assert result.worst_um == pytest.approx(30.0, abs=0.01)
    assert result.violations == 1 and result.areas_beyond == 1


def test_nplus_beyond_the_limit_off_the_diagonal_is_euclidean():
    # Corner to corner is hypot(25, 20) = 32.02 um. A square metric would give 25 um and Manhattan 45 um.
    result = lub(clean().nplus(25, 20, 26, 21))
    assert result.worst_um == pytest.approx(math.hypot(25, 20), abs=0.01)
    assert result.violations == 1


def test_long_nplus_area_is_flagged_for_its_far_part():
    # One area from 2 to 30 um, of which the part beyond x = 21 um lies 20 um or more from the tie.
    result = lub(clean().nplus(2, -2, 30, -1))
    assert result.worst_um == pytest.approx(math.hypot(29, 2), abs=0.01)
    assert result.violations == 1 and result.areas_beyond == 1


def test_nplus_just_inside_the_limit_is_clean():
    result = lub(clean().nplus(20, 0, 20.9, 1))
    assert result.worst_um == pytest.approx(19.9, abs=0.01)
    assert result.violations == 0


@pytest.mark.parametrize("mirror", [False, True])
def test_lub_picks_the_farther_of_two_areas_either_side(mirror):
    # areas 25 um and 35 um from the tie at the origin, on opposite sides
    near, far = (25, 0, 26, 1), (-35, 0, -34, 1)
    if mirror:
        near, far = (-25, 0, -24, 1), (35, 0, 36, 1)
    result = lub(clean().nplus(*near).nplus(*far))
    assert result.worst_um == pytest.approx(35.0, abs=0.01)
    assert result.violations == 2


def test_nplus_inside_nwell_is_not_checked():
    drawing = clean().nplus(40, 0, 41, 1).box("nwell", 39, -1, 42, 2)
    assert lub(drawing).violations == 0


def test_tie_needs_a_contact_and_the_substrate():
    # A P+ area without contact and one in NWell sit beside the N+. The real tie is 30 um away.
    drawing = clean().nplus(30, 0, 31, 1).tie(28, 0, contact=False).tie(32, 0).box("nwell", 31.8, -0.5, 33.5, 1.5)
    assert lub(drawing).worst_um == pytest.approx(30.0, abs=0.01)


# ============================================================================================================
# Wide-metal spacing
# ============================================================================================================

@pytest.mark.parametrize("layer, width, length, gap, violations, margin", [
    ("Metal1",    0.5, 5.0,  0.20, 1, -0.02),   # M1.e
    ("Metal1",    0.5, 5.0,  0.23, 0, 0.01),
    ("Metal3",    0.5, 5.0,  0.22, 1, -0.02),   # M3.e
    ("Metal3",    0.5, 5.0,  0.25, 0, 0.01),
    ("Metal5",    0.5, 5.0,  0.22, 1, -0.02),   # M5.e
    ("Metal1",    11,  12,   0.50, 1, -0.10),   # M1.f, with M1.e met
    ("Metal2",    11,  12,   0.61, 0, 0.01),    # M2.f
    ("TopMetal2", 6,   60,   4.0,  1, -1.0),    # TM2.bR
    ("TopMetal2", 6,   60,   5.1,  0, 0.1),
])
def test_two_wide_lines(layer, width, length, gap, violations, margin):
    count, worst = space(clean().pair(layer, 10, 0, width, length, gap))
    assert count == violations
    assert worst == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("run, violations", [(0.99, 0), (1.01, 1)])
def test_narrow_line_beside_a_wide_one_over_the_threshold_run(run, violations):
    drawing = clean().box("Metal1", 10, 0, 10.5, 5).box("Metal1", 10.7, 2, 10.9, 2 + run)
    count, worst = space(drawing)
    assert count == violations
    if violations:
        assert worst == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("width, violations", [(0.30, 0), (0.31, 1)])
def test_width_threshold_is_wider_than(width, violations):
    assert space(clean().pair("Metal1", 10, 0, width, 5, 0.20))[0] == violations


def test_topmetal2_inside_an_inductor_is_not_checked():
    drawing = clean().pair("TopMetal2", 10, 0, 6, 60, 4.0).box("ind", 9, -1, 27, 61)
    assert space(drawing)[0] == 0


def test_topmetal2_short_run_is_not_checked():
    assert space(clean().pair("TopMetal2", 10, 0, 6, 49, 4.0))[0] == 0


@pytest.mark.parametrize("swap", [False, True])
def test_worst_margin_among_layers_either_order(swap):
    first, second = ("Metal1", 0.20), ("Metal3", 0.19)   # margins -0.02 and -0.05
    if swap:
        first, second = second, first
    drawing = clean().pair(first[0], 10, 0, 0.5, 5, first[1]).pair(second[0], 20, 0, 0.5, 5, second[1])
    assert space(drawing) == (2, pytest.approx(-0.05, abs=1e-6))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_margin_within_one_layer_either_order(swap):
    gaps = [0.21, 0.19] if not swap else [0.19, 0.21]
    drawing = clean().pair("Metal2", 10, 0, 0.5, 5, gaps[0]).pair("Metal2", 20, 0, 0.5, 5, gaps[1])
    assert space(drawing) == (2, pytest.approx(-0.05, abs=1e-6))


# ============================================================================================================
# Layouts that must fail
# ============================================================================================================

def assert_fails(*arguments):
    code, figures, message = run(*arguments)
    assert code != 0 and figures == {} and message.startswith("layout_rules: ")


def test_missing_file_fails(tmp_path):
    assert_fails(str(tmp_path / "nothing.gds"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert_fails(str(path))


def test_truncated_gds_fails(tmp_path):
    whole = open(clean().write(tmp_path), "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(str(path))


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    assert_fails(path)


def test_unknown_cell_and_two_top_cells_fail(tmp_path):
    drawing = clean()
    drawing.layout.create_cell("qr_other")
    path = drawing.write(tmp_path)
    assert_fails(path)
    assert_fails(path, "nokit_cell")
    assert run(path, "qr_input")[0] == 0


@pytest.mark.parametrize("drawing", [
    Drawing().tie(0, 0).box("Metal1", 0, 5, 0.2, 10),          # no N+
    Drawing().tie(0, 0).nplus(3, 0, 4, 1),                     # no Metal1
    Drawing().nplus(3, 0, 4, 1).box("Metal1", 0, 5, 0.2, 10),  # no tie
    Drawing().tie(0, 0, contact=False).nplus(3, 0, 4, 1).box("Metal1", 0, 5, 0.2, 10),
], ids=["no_nplus", "no_metal1", "no_tie", "tie_without_contact"])
def test_missing_layers_fail(drawing, tmp_path):
    assert_fails(drawing.write(tmp_path))


def test_cell_free_of_nplus(tmp_path):
    bare = Drawing().tie(0, 0).box("Metal1", 0, 5, 0.2, 10).write(tmp_path)
    code, figures, _ = run(bare, "--nplus-free")
    assert code == 0 and figures["lub_violations"] == 0 and figures["wide_space_violations"] == 0
    # N+ in a cell declared free of it
    assert_fails(clean().write(tmp_path), "--nplus-free")
