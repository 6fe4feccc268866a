# ------------------------------------------------------------------------------------------------------------
# test_wire_loads.py  Wire-load comparison and the LVS netlist
# ------------------------------------------------------------------------------------------------------------

import os

import pytest

from quarail import lvs_netlist, wire_loads

CASES = os.path.join(os.path.dirname(__file__), "cases", "wire_loads")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as f:
        return f.read()


def compare(macro, level="level.spice"):
    return wire_loads.compare(case(macro), case("lvs.spice"), {"leafa": case("leafa.spice")}.get, {level: case(level)})


# ---- wiring ----

@pytest.mark.parametrize("macro, worse", [("macro_x0_worse.spice", "x0_n"), ("macro_x1_worse.spice", "x1_n")])
def test_wiring_is_total_less_leaves(macro, worse):
    (load,) = compare(macro)
    assert load.elements == ["mid.cwn"]
    assert load.estimate == pytest.approx(5e-15)
    assert load.worst[0] == worse
    assert load.worst[1] == pytest.approx(6e-15)
    other = "x1_n" if worse == "x0_n" else "x0_n"
    assert load.wiring[other] == pytest.approx(2e-15)
    assert load.low


def test_estimate_above_wiring_is_not_low():
    text = case("level.spice").replace("cwn N VSS 5f", "cwn N VSS 6.5f")
    (load,) = wire_loads.compare(case("macro_x0_worse.spice"), case("lvs.spice"), {"leafa": case("leafa.spice")}.get,
                                 {"level": text})
    assert not load.low


def test_leaf_ports_follow_the_hierarchy():
    names, ports = wire_loads.flat_nets(wire_loads.subcircuits(case("lvs.spice"), "lvs"))
    assert sorted(names[("mid", "N")]) == ["x0_n", "x1_n"]
    assert names[("mid", "A")] == ["P", "P"]
    assert sorted(ports["x0_n"]) == [("leafa", "A"), ("leafa", "B")]


def test_report_counts_low_loads():
    lines = wire_loads.report(compare("macro_x0_worse.spice"))
    assert lines[-1] == "wire_loads_low = 1"
    assert "LOW" in lines[1]


# ---- bad inputs ----

def test_garbled_capacitance_raises():
    with pytest.raises(wire_loads.WireLoadError, match="not a capacitance"):
        compare("macro_garbled.spice")


def test_wire_load_that_is_not_a_capacitor_raises():
    with pytest.raises(wire_loads.WireLoadError):
        compare("macro_x0_worse.spice", "level_not_capacitor.spice")


def test_net_missing_from_extraction_raises():
    text = case("macro_x0_worse.spice").replace("x1_n", "x9_n")
    with pytest.raises(wire_loads.WireLoadError, match="no net x1_n"):
        wire_loads.compare(text, case("lvs.spice"), {"leafa": case("leafa.spice")}.get, {"l": case("level.spice")})


def test_missing_leaf_extraction_raises():
    with pytest.raises(wire_loads.WireLoadError, match="no extraction of leaf leafa"):
        wire_loads.compare(case("macro_x0_worse.spice"), case("lvs.spice"), {}.get, {"l": case("level.spice")})


def test_missing_file_fails(tmp_path):
    args = [str(tmp_path / "none.spice"), os.path.join(CASES, "lvs.spice"), CASES, os.path.join(CASES, "level.spice")]
    assert wire_loads.main(args) == 1


def test_main_exits_1_on_a_low_estimate(tmp_path, capsys):
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    (leaves / "leafa.spice").write_text(case("leafa.spice"))
    args = [os.path.join(CASES, "macro_x1_worse.spice"), os.path.join(CASES, "lvs.spice"), str(leaves),
            os.path.join(CASES, "level.spice")]
    assert wire_loads.main(args) == 1
    assert "wire_loads_low = 1" in capsys.readouterr().out


# ---- LVS netlist ----

def test_lvs_netlist_drops_wire_loads_only():
    lines, dropped = lvs_netlist.strip_wire_loads(case("level.spice"), "level")
    assert dropped == 1
    assert not any(line.lower().startswith("cw") for line in lines)
    assert "xa A N VSS leafa" in lines and ".ends" in lines


def test_lvs_netlist_refuses_a_wire_load_that_is_not_a_capacitor():
    with pytest.raises(lvs_netlist.NetlistError, match="not a two-node capacitor"):
        lvs_netlist.strip_wire_loads(case("level_not_capacitor.spice"), "level")


def test_lvs_netlist_needs_a_subcircuit():
    with pytest.raises(lvs_netlist.NetlistError, match="no .subckt"):
        lvs_netlist.strip_wire_loads("* nothing\ncw1 a VSS 1f\n", "empty")


def test_lvs_netlist_missing_file_fails(tmp_path):
    assert lvs_netlist.main([str(tmp_path / "out.spice"), str(tmp_path / "none.spice")]) == 1
