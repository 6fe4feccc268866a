# ----------------------------------------------------------------------------------------------------------------
# test_model_fit.py  Tests of the channel model's fit and equations
# ----------------------------------------------------------------------------------------------------------------
"""Synthetic curves with known parameters, the worst of unequal values, bad inputs, and the Python equations
against the compiled model/quarail.va."""

import json
import os
import shutil
import subprocess

import numpy as np
import pytest

from quarail import model_fit as mf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2
VICM = np.linspace(0.1, 1.1, 41)

# a channel unlike the typical corner's: unequal pairs, a strong compression, a fall at the VSS end only
KNOWN = mf.GmFit(vcn=0.48, wn=0.028, vcp=0.72, wp=0.040, gn=24e-6, gp=32e-6, comp=0.15, flo=3e-6, wlo=0.03,
                 fhi=0.0, whi=0.05)


def known_residual(vdd=VDD, rf=200e3):
    return mf.ResidualFit(rcn=0.52, rwn=0.03, rcp=0.70, rwp=0.05,
                          offset=[0.02e-6, 0.05e-6, -0.15e-6, 0.10e-6, 0.3e-6, -0.2e-6],
                          per_code=[0.0, 0.0, -0.035e-6, 0.035e-6, 0.01e-6, 0.0], rf=rf, vdd=vdd)


def cm_sweeps(res, codes=(0, 8, 15)):
    return {c: res.rf * mf.icm_curve(res, VICM, c) for c in codes}


# ---- a synthetic curve with known parameters ----

def test_gm_fit_recovers_known_parameters():
    fit = mf.fit_gm(VICM, mf.gm_curve(KNOWN, VICM, VDD), VDD)
    assert fit.gn == pytest.approx(24e-6, rel=0.01)
    assert fit.gp == pytest.approx(32e-6, rel=0.01)
    assert fit.vcn == pytest.approx(0.48, abs=0.003)
    assert fit.vcp == pytest.approx(0.72, abs=0.003)
    assert fit.comp == pytest.approx(0.15, abs=0.01)
    assert fit.flo == pytest.approx(3e-6, rel=0.05)
    assert mf.gm_error_pct(mf.gm_curve(fit, VICM, VDD), mf.gm_curve(KNOWN, VICM, VDD)) < 0.01


def test_gm_fit_tells_the_pairs_apart():
    swapped = mf.GmFit(**{**KNOWN.__dict__, "gn": KNOWN.gp, "gp": KNOWN.gn})
    fit = mf.fit_gm(VICM, mf.gm_curve(swapped, VICM, VDD), VDD)
    assert fit.gn == pytest.approx(32e-6, rel=0.01) and fit.gp == pytest.approx(24e-6, rel=0.01)


def test_gm_fit_scales_with_the_curve():
    fit = mf.fit_gm(VICM, 2 * mf.gm_curve(KNOWN, VICM, VDD), VDD)
    assert fit.gn == pytest.approx(48e-6, rel=0.01) and fit.gp == pytest.approx(64e-6, rel=0.01)


def test_residual_fit_recovers_code_slope_and_sign():
    res = known_residual()
    fit = mf.fit_residual(VICM, cm_sweeps(res), res.rf, VDD, KNOWN)
    assert fit.worst_mv < 0.01
    assert fit.code_slope_mv() == pytest.approx(res.code_slope_mv(), rel=0.01)
    # each code step moves the output CM by rf x 0.035 uA x 2 = -14 mV from the bottom to the top
    assert fit.code_slope_mv() == pytest.approx(-14.0, rel=0.05)
    flipped = mf.ResidualFit(**{**res.__dict__, "per_code": [-x for x in res.per_code]})
    fit = mf.fit_residual(VICM, cm_sweeps(flipped), res.rf, VDD, KNOWN)
    assert fit.code_slope_mv() == pytest.approx(+14.0, rel=0.05)


def test_residual_fit_of_another_rf_keeps_the_current():
    res = known_residual(rf=100e3)
    fit = mf.fit_residual(VICM, cm_sweeps(res), 100e3, VDD, KNOWN)
    for got, want in zip(fit.per_code, res.per_code):
        assert got == pytest.approx(want, abs=1e-10)


# ---- the error figure and the worst of several ----

def test_gm_error_is_in_percent_of_the_transistors_mean():
    transistors = np.full(41, 50e-6)
    model = transistors.copy()
    model[7] += 1e-6
    assert mf.gm_error_pct(model, transistors) == pytest.approx(2.0)
    model[7] -= 2e-6  # a deficit counts as much as an excess
    assert mf.gm_error_pct(model, transistors) == pytest.approx(2.0)
    model[20] += 1.5e-6
    assert mf.gm_error_pct(model, transistors) == pytest.approx(3.0)


@pytest.mark.parametrize("values, key, value", [
    ({0: 0.3, 1: 4.2}, 1, 4.2),
    ({0: 4.2, 1: 0.3}, 0, 4.2),
    ({"slow_cold": 1.0, "fast_hot": 6.5, "typical": 0.1}, "fast_hot", 6.5),
])
def test_worst_is_the_largest_in_either_order(values, key, value):
    assert mf.worst(values) == (key, value)


# ---- missing or garbled input ----

@pytest.mark.parametrize("gm", [None, "55e-6", [55e-6] * 40, [55e-6] * 40 + [float("nan")],
                                [55e-6] * 40 + ["x"], [55e-6] * 40 + [True], [-55e-6] * 41])
def test_gm_fit_refuses_bad_curves(gm):
    with pytest.raises(mf.FitError):
        mf.fit_gm(VICM, gm, VDD)


@pytest.mark.parametrize("vicm", [None, VICM[::-1], list(VICM[:-1]) + [float("inf")]])
def test_gm_fit_refuses_bad_sweeps(vicm):
    with pytest.raises(mf.FitError):
        mf.fit_gm(vicm, mf.gm_curve(KNOWN, VICM, VDD), VDD)


def test_residual_fit_refuses_bad_input():
    res = known_residual()
    good = cm_sweeps(res)
    bad_cases = [
        {8: good[8]},  # one code
        {**good, 16: good[8]},  # no such code
        {**good, True: good[8]},
        {0: good[0], 8: None},
        {0: good[0], 8: good[8][:-1]},
        {0: good[0], 8: list(good[8][:-1]) + [float("nan")]},
        [good[0], good[8]],
    ]
    for cm in bad_cases:
        with pytest.raises(mf.FitError):
            mf.fit_residual(VICM, cm, res.rf, VDD, KNOWN)
    with pytest.raises(mf.FitError):
        mf.fit_residual(VICM, good, -200e3, VDD, KNOWN)


@pytest.mark.parametrize("values", [{}, None, {0: float("nan")}, {0: "1.0"}, {0: None}])
def test_worst_refuses_bad_values(values):
    with pytest.raises(mf.FitError):
        mf.worst(values)


def test_gm_error_refuses_unequal_lengths():
    with pytest.raises(mf.FitError):
        mf.gm_error_pct([50e-6] * 40, [50e-6] * 41)


def test_channel_fit_refuses_a_garbled_record():
    record = json.load(open(os.path.join(CASES, "model_typical_fit.json"), encoding="utf-8"))
    del record["gm"]["vcn"]
    with pytest.raises(mf.FitError):
        mf.ChannelFit.from_dict(record)


# ---- the Python equations against the compiled model ----

def test_python_equations_equal_the_compiled_model(tmp_path):
    """VOUTP and VOUTN of the compiled model in ngspice against model_fit.outputs at a few points: VICM near
    either rail and at mid-rail, VID of +-1 mV and +-20 mV, codes 3 and 12, and one point in the output clamp."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    fit = mf.ChannelFit.from_dict(json.load(open(os.path.join(CASES, "model_typical_fit.json"), encoding="utf-8")))
    osdi = tmp_path / "quarail.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "quarail.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    points = [(0.15, 0.001, 3), (0.6, -0.001, 12), (1.05, 0.02, 3), (0.45, -0.02, 12), (0.6, 0.2, 8)]
    params = " ".join(f"{k}={v:.12g}" for k, v in mf.va_params(fit).items())
    lines = ["* model against its Python equations", "vdd VDD 0 dc 1.2", "vref VREF 0 dc 0.6",
             f".model qrm quarail_channel {params}"]
    for k, (vicm, vid, code) in enumerate(points):
        lines += [f"vp{k} INP{k} 0 dc {vicm + vid / 2}", f"vn{k} INN{k} 0 dc {vicm - vid / 2}"]
        lines += [f"vt{k}{b} T{k}{b} 0 dc {1.2 if code >> b & 1 else 0}" for b in range(4)]
        lines.append(f"n{k} VDD 0 INP{k} INN{k} OP{k} ON{k} VREF T{k}0 T{k}1 T{k}2 T{k}3 qrm")
    outs = " ".join(f"v(op{k}) v(on{k})" for k in range(len(points)))
    lines += [".control", f"pre_osdi {osdi}", "option reltol=1e-9 vntol=1e-12", "set numdgt=12", "op",
              f"print {outs}", ".endc", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    got = {}
    for line in run.stdout.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0].startswith("v(o"):
            got[parts[0]] = float(parts[1])
    assert len(got) == 2 * len(points), run.stdout + run.stderr
    for k, (vicm, vid, code) in enumerate(points):
        p, n = mf.outputs(fit, [vicm], vid, code, 1.2, 0.6)
        assert got[f"v(op{k})"] == pytest.approx(p[0], abs=1e-7)
        assert got[f"v(on{k})"] == pytest.approx(n[0], abs=1e-7)
    assert got["v(op4)"] == pytest.approx(1.1, abs=1e-3)  # in the clamp: 2 V asked for, held 0.1 V from VDD
