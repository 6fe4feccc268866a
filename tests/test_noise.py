# ------------------------------------------------------------------------------------------------------------
# test_noise.py  Tests of the noise contribution table
# ------------------------------------------------------------------------------------------------------------

import math

import pytest

from quarail import noise
from quarail.measure import MeasureError

# ============================================================================================================
# Synthetic netlist and noise results
# ============================================================================================================

NETLIST = """
* two-level netlist in the shape of the channel's
.subckt qr_input VDD VSS INP INN FTP FTN RP SN
x17 FTP INP SN VSS sg13_lv_nmos w=10u l=5u ng=1
x18 FTN INN SN VSS sg13_lv_nmos w=10u
+ l=5u ng=1
x40 K1 RP VSS VSS sg13_lv_nmos w=0.4u l=100u
x41 FTP VDD K1 VSS sg13_lv_nmos w=0.5u l=0.5u
x50 Q1 Q2 Q3 VSS sg13_lv_nmos w=1u l=1u
x60 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends qr_input
.subckt qr_rf INM OUT VSS
x0 INM OUT VSS rhigh w=0.5u l=55u m=1 b=0
.ends
.subckt qr_tia INM OUT VSS
xrf INM OUT VSS qr_rf
.ends
xq VDD VSS INP INN FTP FTN RP SN qr_input
xch0 OUTP VOUTP VSS qr_tia
xcl VOUTP VSS cap_cmim w=57.7u l=57.7u m=1
.control
xignored a b c qr_input
.endc
"""


def raw_text(values: dict) -> str:
    """An ngspice ASCII raw file of one real point."""
    lines = ["Title: test", "Date: now", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(values)]
    lines.append("Values:")
    lines.append(" 0\t" + "\n\t".join(f"{v:.12e}" for v in values.values()))
    return "\n".join(lines) + "\n"


def device(path, value, kind="n", inner="nsg13_lv_nmos"):
    name = f"v(inoise_total_{kind}.{path}.{inner}"
    return {name + ")": value, name + "_flicker)": value * 0.9, name + "_idid)": value * 0.1}


def results(total, *devices):
    values = {"v(inoise_total)": total}
    for d in devices:
        values.update(d)
    return values


# ============================================================================================================
# Netlist
# ============================================================================================================

def test_flatten_finds_leaves_with_local_nets():
    leaves = {leaf.path: leaf for leaf in noise.flatten(NETLIST)}
    assert set(leaves) == {"xq.x17", "xq.x18", "xq.x40", "xq.x41", "xq.x50", "xq.x60", "xch0.xrf.x0", "xcl"}
    assert leaves["xq.x18"] == noise.Leaf("xq.x18", "sg13_lv_nmos", "qr_input", ("ftn", "inn", "sn", "vss"))
    assert leaves["xch0.xrf.x0"].cell == "qr_rf" and leaves["xch0.xrf.x0"].model == "rhigh"
    assert leaves["xcl"].cell == ""


@pytest.mark.parametrize("text", [".subckt a x\nx1 x y sg13_lv_nmos\n",
                                  ".ends\n",
                                  "+ w=1u\n",
                                  ".subckt a x y\n.ends\nx1 n a\n"])
def test_flatten_rejects_broken_netlists(text):
    with pytest.raises(MeasureError):
        noise.flatten(text)


# ============================================================================================================
# Roles
# ============================================================================================================

@pytest.mark.parametrize("nets, group", [
    (("ftp", "inp", "sn", "vss"), noise.INPUT_PAIRS),
    (("fbn", "inn", "sp", "sp"), noise.INPUT_PAIRS),
    (("ftp", "t2", "ktp3", "vss"), noise.COMP_OUTPUTS),
    (("kbn0", "vss", "fbn", "vdd"), noise.COMP_OUTPUTS),
    (("ktp0", "rp", "vss", "vss"), noise.COMP_OUTPUTS),
    (("rp", "rp", "vss", "vss"), noise.COMP_REPLICAS),
    (("rn", "dsp", "vss", "vss"), noise.COMP_REPLICAS),
    (("vss", "dsp", "rp", "vss"), noise.COMP_REPLICAS),
    (("sn", "nb", "vss", "vss"), noise.TAILS),
    (("dsn", "vswn", "sn", "vss"), noise.TAILS),
    (("t0b", "t0", "vdd", "vdd"), noise.TRIM_INVERTERS),
    (("vss", "vss", "vss", "vss"), noise.DUMMIES),
    (("a1", "a2", "a3", "vss"), noise.UNRESOLVED),
])
def test_role_in_the_input_stage_follows_the_nets_not_the_name(nets, group):
    assert noise.role(noise.Leaf("xq.xch0.xin.x123", "sg13_lv_nmos", "qr_input", nets)) == group


@pytest.mark.parametrize("cell, nets, group", [
    ("qr_fold", ("ftp", "pfold", "vdd", "vdd"), noise.FOLD_SOURCES),
    ("qr_fold", ("fbn", "nfold", "vss", "vss"), noise.FOLD_SINKS),
    ("qr_fold", ("outp", "pcas", "ftp", "vdd"), noise.FOLD_CASCODES),
    ("qr_opamp", ("x", "d1", "vdd", "vdd"), noise.OPAMPS),
    ("qr_bias", ("nb", "nb", "vss", "vss"), noise.BIAS),
    ("qr_step", ("x5", "rn", "vdd", "vdd"), noise.STEP_DAC),
])
def test_role_in_schematic_blocks(cell, nets, group):
    assert noise.role(noise.Leaf("x.m", "sg13_lv_pmos", cell, nets)) == group


# ============================================================================================================
# The table
# ============================================================================================================

def test_groups_add_in_power_and_close_the_total():
    # Two 3 uV input devices add to 4.243 uV in power, where a plain sum would read 6 uV.
    total = math.sqrt(9 + 9 + 1) * 1e-6
    values = results(total, device("xq.x17", 3e-6), device("xq.x18", 3e-6),
                     device("xch0.xrf.x0", 1e-6, inner="nr1"))
    result = noise.table(values, noise.flatten(NETLIST))
    assert result.groups[noise.INPUT_PAIRS] == pytest.approx(math.sqrt(18) * 1e-6, rel=1e-9)
    assert result.groups[noise.RESISTORS] == pytest.approx(1e-6, rel=1e-9)
    assert result.rest() == pytest.approx(0.0, abs=1e-12)
    assert result.unresolved == [] and result.unmatched == []


def test_rest_shows_what_the_groups_leave():
    values = results(5e-6, device("xq.x17", 3e-6))
    result = noise.table(values, noise.flatten(NETLIST))
    assert result.rest() == pytest.approx(4e-6, rel=1e-9)


def test_unresolved_and_unmatched_devices_are_listed_not_dropped():
    values = results(5e-6, device("xq.x50", 3e-6), device("xq.x99", 4e-6))
    result = noise.table(values, noise.flatten(NETLIST))
    assert result.unresolved == ["xq.x50"]
    assert result.unmatched == ["xq.x99"]
    lines = noise.report(result, "VICM 0.3 V")
    assert any("xq.x50" in line for line in lines) and any("xq.x99" in line for line in lines)
    assert result.groups[noise.UNRESOLVED] == pytest.approx(3e-6, rel=1e-9)


def test_report_lines_print_no_figure():
    values = results(3e-6, device("xq.x17", 3e-6))
    lines = noise.report(noise.table(values, noise.flatten(NETLIST)), "VICM 0.6 V")
    assert lines[0].startswith("noise contributions at VICM 0.6 V") and "total 3" in lines[0]
    assert not any(" = " in line for line in lines)


@pytest.mark.parametrize("values", [
    {"v(inoise_total_n.xq.x17.nsg13_lv_nmos)": 1e-6},
    {"v(inoise_total)": 0.0, **device("xq.x17", 1e-6)},
    {"v(inoise_total)": 1e-6},
])
def test_table_rejects_results_without_a_total_or_devices(values):
    with pytest.raises(MeasureError):
        noise.table(values, noise.flatten(NETLIST))


# ============================================================================================================
# Raw files
# ============================================================================================================

def test_read_raw_known_values(tmp_path):
    path = tmp_path / "noise_vicm_0.3.raw"
    path.write_text(raw_text({"v(inoise_total)": 3.5e-6, "v(inoise_total_n.a.b.c)": 2.5e-6}))
    assert noise.read_raw(str(path)) == {"v(inoise_total)": 3.5e-6, "v(inoise_total_n.a.b.c)": 2.5e-6}


def test_read_raw_keeps_names_with_spaces(tmp_path):
    path = tmp_path / "n.raw"
    name = "v(inoise_total_n.a.xrz.nr1_body 1/f noise)"
    path.write_text(raw_text({"v(inoise_total)": 1e-6, name: 2e-7}))
    assert noise.read_raw(str(path))[name] == 2e-7


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("No. Variables: 2", "No. Variables: 3"),
    lambda t: t.replace("No. Points: 1", "No. Points: 2"),
    lambda t: t.replace("Values:", "Valuez:"),
    lambda t: t.replace("2.500000000000e-06", "2.5e-06x"),
    lambda t: t.replace("2.500000000000e-06", "nan"),
    lambda t: t.replace("\t1\tv(inoise_total_n.a.b.c)", "\t7\tv(inoise_total_n.a.b.c)"),
    lambda t: t[: len(t) // 2],
    lambda t: "",
])
def test_read_raw_rejects_garbled_files(tmp_path, mangle):
    path = tmp_path / "bad.raw"
    path.write_text(mangle(raw_text({"v(inoise_total)": 3.5e-6, "v(inoise_total_n.a.b.c)": 2.5e-6})))
    with pytest.raises(MeasureError):
        noise.read_raw(str(path))


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_raw(str(tmp_path / "absent.raw"))


# ============================================================================================================
# Post-run entry
# ============================================================================================================

RF = ("xch0.xrf.x0", 0.5e-6, "n", "nr1")


def test_feedback_noise_of_the_channel():
    leaves = noise.flatten(NETLIST)
    values = results(3e-6, device("xq.x17", 2.9e-6), device(*RF))
    assert noise.feedback_noise(values, leaves, 0) == pytest.approx(0.5e-6)
    # silent Rf, and a channel with no Rf at all
    with pytest.raises(MeasureError):
        noise.feedback_noise(results(3e-6, device("xq.x17", 3e-6)), leaves, 0)
    with pytest.raises(MeasureError):
        noise.feedback_noise(values, leaves, 1)


def test_main_prints_a_table_for_each_vicm(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* deck\n")
    for vicm, value in (("0.3", 3e-6), ("0.9", 2e-6)):
        (tmp_path / f"noise_ch0_vicm_{vicm}.raw").write_text(
            raw_text(results(value, device("xq.x17", value), device(*RF))))
    assert noise.main(["noise", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "channel 0, VICM 0.3 V" in out and "channel 0, VICM 0.9 V" in out and "input pairs: 3" in out
    assert "of which the channel's own Rf: 0.5" in out


def test_main_fails_where_rf_is_silent(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* deck\n")
    (tmp_path / "noise_ch0_vicm_0.3.raw").write_text(raw_text(results(3e-6, device("xq.x17", 3e-6))))
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "make no noise" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["cells.spice", "noise_ch0_vicm_0.3.raw"])
def test_main_fails_on_a_missing_file(tmp_path, capsys, missing):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "run.sp").write_text("* deck\n")
    (tmp_path / "noise_ch0_vicm_0.3.raw").write_text(
        raw_text(results(3e-6, device("xq.x17", 3e-6), device(*RF))))
    (tmp_path / missing).unlink()
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "ERROR" in capsys.readouterr().out
