# ------------------------------------------------------------------------------------------------------------
# test_merge_units.py  Parallel units merged into devices
# ------------------------------------------------------------------------------------------------------------

import os

import pytest

from quarail import merge_units as mu

CASE = os.path.join(os.path.dirname(__file__), "cases", "merge_units_case.spice")


def read_case():
    with open(CASE, encoding="utf-8") as f:
        return f.read()


def device_list(text):
    out = []
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            params = dict(w.split("=") for w in words[6:])
            out.append((tuple(words[1:6]), {k: float(v) for k, v in params.items()}))
    return out


def devices(text):
    return dict(device_list(text))


def test_values():
    assert mu.value("0.136p") == pytest.approx(0.136e-12)
    assert mu.value("1.48u") == pytest.approx(1.48e-6)
    assert mu.value("4.12459n") == pytest.approx(4.12459e-9)
    assert mu.value("3e-15") == pytest.approx(3e-15)
    assert mu.value("2meg") == pytest.approx(2e6)
    for bad in ("", "u1", "1.2.3", "abc"):
        with pytest.raises(mu.MergeError):
            mu.value(bad)


def test_parallel_units_become_one_device():
    text, counts = mu.merge(read_case())
    assert counts == {"units": 7, "dummies": 1, "devices": 4, "kept": 0, "capacitors": 2}
    found = devices(text)
    # three units of the P half, one drawn with drain and source the other way round
    p = found[("OUTP", "INP", "tail", "VSS", "sg13_lv_nmos")]
    assert p["ng"] == 3
    assert p["w"] == pytest.approx(3e-6)
    assert p["l"] == pytest.approx(5e-6)
    assert p["ad"] == pytest.approx(3 * 0.34e-12)
    assert p["as"] == pytest.approx(3 * 0.17e-12)
    assert p["pd"] == pytest.approx(3 * 2.68e-6)
    assert p["ps"] == pytest.approx(3 * 1.68e-6)


def test_units_of_another_width_stay_apart():
    n = [p for k, p in device_list(mu.merge(read_case())[0]) if k[:4] == ("OUTN", "INN", "tail", "VSS")]
    assert len(n) == 2
    assert sorted(p["w"] for p in n) == pytest.approx([1e-6, 2e-6])
    assert all(p["ng"] == 1 for p in n)


def test_other_model_stays_apart_and_capacitors_kept():
    text, _ = mu.merge(read_case())
    assert ("tail", "VDD", "VSS", "VSS", "sg13_lv_pmos") in devices(text)
    assert "Cw0 OUTP OUTN 1.5e-15" in text and "Cw1 tail VSS 2.25e-15" in text
    assert text.splitlines()[0] == "* pair, extracted by Magic"
    assert ".subckt pair VDD VSS INP INN OUTP OUTN" in text and text.rstrip().endswith(".ends pair")


RESISTORS = """* rf, extracted by Magic
.subckt rf VSS INA FBA
X0 INA mid VSS rhigh l=27.5u w=0.5u
X1 mid FBA VSS rhigh l=27.5u w=0.5u
X2 FBA VSS cap_cmim l=20u w=20u
X3 VSS VSS VSS rppd l=2u w=0.5u
C0 mid VSS 1.2e-15
C1 piece VSS 1.5e-15
Rfloat0 piece 0 1e15
.ends rf
"""


def test_resistors_and_mim_capacitors_kept_as_drawn():
    text, counts = mu.merge(RESISTORS)
    assert counts == {"units": 0, "dummies": 0, "devices": 0, "kept": 4, "capacitors": 3}
    for line in RESISTORS.splitlines()[2:8]:
        assert line in text.splitlines()
    assert "Rfloat0 piece 0 1e15 noisy=0" in text.splitlines()


def test_unknown_model_fails():
    with pytest.raises(mu.MergeError):
        mu.merge(RESISTORS.replace("rppd", "rsil"))
    with pytest.raises(mu.MergeError):
        mu.merge(RESISTORS.replace("X2 FBA VSS cap_cmim", "X2 cap_cmim"))
    with pytest.raises(mu.MergeError):
        mu.merge(RESISTORS.replace("Rfloat0 piece 0 1e15", "Rfloat0 piece 0"))


def test_dummy_dropped_only_when_all_terminals_share_a_net():
    text, counts = mu.merge(read_case().replace("X5 VSS VSS VSS VSS", "X5 VSS VSS VSS VDD"))
    assert counts["dummies"] == 0 and counts["devices"] == 5


@pytest.mark.parametrize("old, new", [
    ("ad=0.34p pd=2.68u as=0.17p ps=1.68u w=1u l=5u pre_layout=0\nX3", "ad=0.34p pd=2.68u as=0.17p w=1u l=5u\nX3"),
    ("w=2u", "w=2x"),
    ("w=2u", "w2u"),
    ("sg13_lv_pmos", "sg13_hv_pmos"),
    ("Cw1 tail VSS 2.25e-15", "Cw1 tail VSS"),
    ("Cw1 tail VSS 2.25e-15", "R1 tail VSS 1k"),
    ("w=2u", "w=2u m=2"),
    ("X6 tail VDD VSS VSS", "X6 tail VDD"),
])
def test_garbled_lines_fail(old, new):
    text = read_case()
    assert old in text
    with pytest.raises(mu.MergeError):
        mu.merge(text.replace(old, new, 1))


def test_missing_subckt_or_devices_fail():
    text = read_case()
    with pytest.raises(mu.MergeError):
        mu.merge(text.replace(".ends pair", ""))
    with pytest.raises(mu.MergeError):
        mu.merge("\n".join(l for l in text.splitlines() if not l.startswith(".subckt")))
    with pytest.raises(mu.MergeError):
        mu.merge("\n".join(l for l in text.splitlines() if not l.startswith("X")))
    with pytest.raises(mu.MergeError):
        mu.merge("")


def test_command(tmp_path):
    out = tmp_path / "merged.spice"
    assert mu.main([CASE, str(out)]) == 0
    assert len(device_list(out.read_text())) == 4
    assert mu.main([CASE]) == 2
