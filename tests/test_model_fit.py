# ----------------------------------------------------------------------------------------------------------------
# test_model_fit.py  Tests of the channel model's fit and equations
# ----------------------------------------------------------------------------------------------------------------
"""Synthetic curves with known parameters, the error figures on known answers, the worst of unequal values, bad
inputs, the step terms, and the Python equations against the compiled model/quarail.va (DC, AC and .noise)."""

import json
import math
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


KNOWN_OVERLOAD = mf.OverloadFit(vsn=0.060, vsp=0.075, ilimn=2.4e-6, ilimp=3.0e-6, iknee=0.08e-6, kshift=0.9)
KNOWN_NOISE = mf.NoiseFit(enn=12e-9, fcn=900.0, enp=20e-9, fcp=3000.0, inr=2e-12, fcr=500.0)
KNOWN_TIA = mf.TiaFit(f0=150e3, q=0.85)
OVERLOAD_VICM = (0.3, 0.6, 0.9)
OVERLOAD_VID = np.linspace(-0.6, 0.6, 121)
NOISE_FREQ = 0.5 * 10 ** (np.arange(81) / 20)


def known_channel(**changes):
    fit = mf.ChannelFit(vdd=VDD, rf=180e3, idd=18e-6, gm=KNOWN, residual=known_residual(rf=180e3),
                        overload=KNOWN_OVERLOAD, noise=KNOWN_NOISE, tia=KNOWN_TIA, vos=0.0)
    for name, value in changes.items():
        setattr(fit, name, value)
    return fit


def overload_sweeps(fit):
    out = []
    for vicm in OVERLOAD_VICM:
        p, n = mf.outputs(fit, np.full(len(OVERLOAD_VID), vicm), OVERLOAD_VID, 8, VDD, VDD / 2)
        out.append((vicm, OVERLOAD_VID, p - n))
    return out


def noise_spectra(fit):
    return {v: mf.noise_psd(fit, v, NOISE_FREQ, VDD) for v in OVERLOAD_VICM}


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


def test_overload_fit_recovers_known_parameters():
    fit = mf.fit_overload(overload_sweeps(known_channel()), known_channel(), VDD / 2)
    assert fit.worst_mv < 0.05
    assert fit.vsn == pytest.approx(0.060, rel=0.02) and fit.vsp == pytest.approx(0.075, rel=0.02)
    assert fit.ilimn == pytest.approx(2.4e-6, rel=0.02) and fit.ilimp == pytest.approx(3.0e-6, rel=0.02)
    assert fit.kshift == pytest.approx(0.9, abs=0.03)


def test_overload_fit_tells_the_pairs_clips_apart():
    swapped = mf.OverloadFit(**{**KNOWN_OVERLOAD.__dict__, "ilimn": 3.0e-6, "ilimp": 2.4e-6})
    fit = mf.fit_overload(overload_sweeps(known_channel(overload=swapped)), known_channel(), VDD / 2)
    assert fit.ilimn == pytest.approx(3.0e-6, rel=0.02) and fit.ilimp == pytest.approx(2.4e-6, rel=0.02)


def test_overload_transfer_is_odd_and_keeps_the_small_signal_gm():
    fit = known_channel()
    vid = np.array([-0.3, -0.001, 0.001, 0.3])
    i_d = mf.diff_current(fit, np.full(4, 0.6), vid, VDD)
    assert i_d[0] == pytest.approx(-i_d[3], rel=1e-9) and i_d[1] == pytest.approx(-i_d[2], rel=1e-9)
    gm = mf.gm_curve(KNOWN, [0.6], VDD)[0]
    assert (i_d[2] - i_d[1]) / 0.002 == pytest.approx(gm, rel=1e-3)
    # each pair saturates at its tail or its clip, whichever is lower: at mid-rail the sum of both tails
    assert abs(i_d[3]) < KNOWN.gn * KNOWN_OVERLOAD.vsn + KNOWN.gp * KNOWN_OVERLOAD.vsp


def test_offset_moves_the_transfer_by_itself():
    fit = known_channel(vos=100e-6)
    i_d = mf.diff_current(fit, np.array([0.6]), np.array([-100e-6]), VDD)
    assert i_d[0] == pytest.approx(0.0, abs=1e-15)


def test_noise_fit_recovers_known_levels_and_corners():
    fit = mf.fit_noise(NOISE_FREQ, noise_spectra(known_channel()), known_channel())
    assert fit.rms_pct < 0.01
    assert fit.enn == pytest.approx(12e-9, rel=0.01) and fit.fcn == pytest.approx(900, rel=0.01)
    assert fit.enp == pytest.approx(20e-9, rel=0.01) and fit.fcp == pytest.approx(3000, rel=0.01)
    assert fit.inr == pytest.approx(2e-12, rel=0.01) and fit.fcr == pytest.approx(500, rel=0.01)


def test_noise_fit_tells_the_pairs_apart():
    swapped = mf.NoiseFit(enn=20e-9, fcn=3000.0, enp=12e-9, fcp=900.0, inr=2e-12, fcr=500.0)
    fit = mf.fit_noise(NOISE_FREQ, noise_spectra(known_channel(noise=swapped)), known_channel())
    assert fit.enn == pytest.approx(20e-9, rel=0.01) and fit.enp == pytest.approx(12e-9, rel=0.01)


def test_noise_fit_keeps_a_flicker_only_source_finite():
    flicker_only = mf.NoiseFit(enn=1e-6 / 1e3, fcn=1e6, enp=20e-9, fcp=3000.0, inr=2e-12, fcr=500.0)
    spectra = noise_spectra(known_channel(noise=flicker_only))
    fit = mf.fit_noise(NOISE_FREQ, spectra, known_channel())
    assert math.isfinite(fit.fcn) and fit.fcn <= mf.CORNER_MAX
    band = [mf.integrated_noise(NOISE_FREQ, mf.noise_psd(known_channel(noise=fit), v, NOISE_FREQ, VDD), 0.5, 150)
            for v in OVERLOAD_VICM]
    want = [mf.integrated_noise(NOISE_FREQ, spectra[v], 0.5, 150) for v in OVERLOAD_VICM]
    assert band == pytest.approx(want, rel=1e-3)


def test_tia_fit_recovers_f0_and_q():
    f = 10 * 10 ** (np.arange(51) / 10)
    for f0, q in ((150e3, 0.85), (300e3, 0.6), (75e3, 1.3)):
        fit = mf.fit_tia(f, 10.5 * np.abs(mf.tia_response(mf.TiaFit(f0, q), f)))
        assert fit.f0 == pytest.approx(f0, rel=1e-3) and fit.q == pytest.approx(q, rel=1e-3)


@pytest.mark.parametrize("freq, magnitude", [(None, [1.0] * 10), (list(range(1, 11)), [1.0] * 10),
                                             (list(range(1, 11)), [1.0] * 9), (list(range(1, 11)), [1.0] * 9 + [0.0]),
                                             (list(range(10, 0, -1)), [1, 1, 1, 1, 0.9, 0.8, 0.6, 0.4, 0.2, 0.1]),
                                             (list(range(1, 11)), [1, 1, 1, 1, 0.9, 0.8, 0.6, 0.4, 0.2, "x"])])
def test_tia_fit_refuses_bad_input(freq, magnitude):
    with pytest.raises(mf.FitError):
        mf.fit_tia(freq, magnitude)


def test_corner_of_a_single_pole():
    f = 10 * 10 ** (np.arange(51) / 10)
    assert mf.corner_3db(f, np.abs(1 / (1 + 1j * f / 20e3))) == pytest.approx(20e3, rel=0.01)
    assert mf.corner_3db(f, np.abs(1 / (1 + 1j * f / 40e3))) == pytest.approx(40e3, rel=0.01)


# ---- the error figures and the worst of several ----

def test_input_offset_is_the_output_at_zero_over_the_gain():
    for vos in (50e-6, -50e-6):
        pos, neg = 10 * (1e-3 + vos), 10 * (-1e-3 + vos)
        assert mf.input_offset(pos, neg, 1e-3, -1e-3) == pytest.approx(vos, rel=1e-9)
    assert mf.input_offset(20 * (1e-3 + 5e-6), 20 * (-1e-3 + 5e-6), 1e-3, -1e-3) == pytest.approx(5e-6, rel=1e-9)


@pytest.mark.parametrize("args", [(float("nan"), -0.01, 1e-3, -1e-3), (0.01, -0.01, -1e-3, 1e-3),
                                  (-0.01, 0.01, 1e-3, -1e-3), (0.01, None, 1e-3, -1e-3), (True, -0.01, 1e-3, -1e-3)])
def test_input_offset_refuses_bad_input(args):
    with pytest.raises(mf.FitError):
        mf.input_offset(*args)


def test_overload_error_is_in_percent_of_the_transistors_swing():
    transistors = np.tanh(np.linspace(-3, 3, 61)) * 0.5
    swing = transistors.max() - transistors.min()
    model = transistors.copy()
    model[40] += 0.01
    assert mf.overload_error_pct(model, transistors) == pytest.approx(1.0 / swing, rel=1e-9)
    model[40] -= 0.02  # a deficit counts as much as an excess
    assert mf.overload_error_pct(model, transistors) == pytest.approx(1.0 / swing, rel=1e-9)
    model[10] -= 0.02
    assert mf.overload_error_pct(model, transistors) == pytest.approx(2.0 / swing, rel=1e-9)
    # judged against the transistors' swing, not the model's
    assert mf.overload_error_pct(2 * transistors, transistors) == pytest.approx(50.0, rel=1e-9)
    assert mf.overload_error_pct(transistors, 2 * transistors) == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [([0.1] * 10, [0.1] * 11), ([0.1] * 10, [0.2] * 10),
                                                ([0.1] * 9 + [float("nan")], list(np.linspace(0, 1, 10))), (None, [0, 1])])
def test_overload_error_refuses_bad_input(model, transistors):
    with pytest.raises(mf.FitError):
        mf.overload_error_pct(model, transistors)


def test_integrated_noise_of_white_and_flicker_spectra():
    f = 0.5 * 10 ** (np.arange(81) / 20)
    assert mf.integrated_noise(f, np.full(81, 4e-16), 0.5, 150) == pytest.approx(math.sqrt(4e-16 * 149.5), rel=1e-9)
    assert mf.integrated_noise(f, 1e-12 / f, 0.5, 150) == pytest.approx(math.sqrt(1e-12 * math.log(300)), rel=1e-9)
    # a power law is exact between sparse points, and the band's end may fall between them
    sparse = np.array([0.5, 5.0, 50.0, 500.0])
    assert mf.integrated_noise(sparse, 1e-12 / sparse ** 2, 0.5, 150) == pytest.approx(
        math.sqrt(1e-12 * (1 / 0.5 - 1 / 150)), rel=1e-9)
    assert mf.integrated_noise(f, 4e-16 * 4 * np.ones(81), 0.5, 150) == pytest.approx(
        2 * mf.integrated_noise(f, np.full(81, 4e-16), 0.5, 150), rel=1e-12)


@pytest.mark.parametrize("freq, psd, lo, hi", [([0.5, 5, 50], [1e-16] * 3, 0.5, 150), ([1, 5, 500], [1e-16] * 3, 0.5, 150),
                                               ([0.5, 5, 500], [1e-16, 0, 1e-16], 0.5, 150),
                                               ([0.5, 5, 500], [1e-16] * 2, 0.5, 150),
                                               ([0.5, 50, 5, 500], [1e-16] * 4, 0.5, 150),
                                               ([0.5, 5, 500], [1e-16, "x", 1e-16], 0.5, 150)])
def test_integrated_noise_refuses_bad_input(freq, psd, lo, hi):
    with pytest.raises(mf.FitError):
        mf.integrated_noise(freq, psd, lo, hi)


@pytest.mark.parametrize("model, transistors, pct", [(3.1e-6, 3.0e-6, 10 / 3), (2.9e-6, 3.0e-6, 10 / 3),
                                                     (3.0e-6, 3.1e-6, 100 * 0.1 / 3.1)])
def test_noise_error_is_in_percent_of_the_transistors(model, transistors, pct):
    assert mf.noise_error_pct(model, transistors) == pytest.approx(pct, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(3e-6, 0.0), (float("nan"), 3e-6), (3e-6, None), (True, 3e-6)])
def test_noise_error_refuses_bad_input(model, transistors):
    with pytest.raises(mf.FitError):
        mf.noise_error_pct(model, transistors)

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


def test_overload_fit_refuses_bad_input():
    good = overload_sweeps(known_channel())
    vicm, vid, vod = good[0]
    bad_cases = [
        [],
        None,
        [(vicm, vid)],  # no outputs
        [(vicm, vid, vod[:-1])],
        [(vicm, vid, list(vod[:-1]) + [float("nan")])],
        [("0.3", vid, vod)],
        [(vicm, vid, np.zeros_like(vod))],  # an output that never moves
        [(vicm, vid, list(vod[:-1]) + ["x"])],
    ]
    for sweeps in bad_cases:
        with pytest.raises(mf.FitError):
            mf.fit_overload(sweeps, known_channel(), VDD / 2)


def test_noise_fit_refuses_bad_input():
    good = noise_spectra(known_channel())
    first = next(iter(good))
    bad_cases = [
        (NOISE_FREQ, {v: good[v] for v in list(good)[:2]}),  # two VICM cannot tell three sources apart
        (NOISE_FREQ, {**good, first: -good[first]}),
        (NOISE_FREQ, {**good, first: good[first][:-1]}),
        (NOISE_FREQ, {**good, first: None}),
        (NOISE_FREQ[::-1], good),
        (NOISE_FREQ, [good[v] for v in good]),
        (NOISE_FREQ, {**good, "0.6": good[first]}),
    ]
    for freq, spectra in bad_cases:
        with pytest.raises(mf.FitError):
            mf.fit_noise(freq, spectra, known_channel())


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


# ---- offset step and step trim ----

ERRORS = (0.1, -0.2, 0.3, -0.1, 0.4, -0.5)


@pytest.mark.parametrize("step, errors, expected", [
    (32, (0.0,) * 6, 0.0), (0, (0.0,) * 6, -32.0), (63, (0.0,) * 6, 31.0), (33, (0.0,) * 6, 1.0),
    (50, ERRORS, 17.7),  # bits 1, 4 and 5 set: 18 - 0.05 - 0.1 - 0.15 + 0.05 + 0.2 - 0.25
    (32, ERRORS, -0.5),
])
def test_step_codes_known_answers(step, errors, expected):
    assert mf.step_codes(step, errors) == pytest.approx(expected, abs=1e-12)


def test_a_bit_error_shows_half_its_size_either_way():
    errors = (0.0, 0.0, 0.0, 0.0, 0.0, 1.0)
    assert mf.step_codes(32, errors) == pytest.approx(0.5)
    assert mf.step_codes(31, errors) == pytest.approx(-1.5)


@pytest.mark.parametrize("step, errors", [(64, ERRORS), (-1, ERRORS), (32.5, ERRORS), (32, ERRORS[:5]),
                                          (32, ERRORS + (0.0,)), (32, None), (32, (0, 0, 0, 0, 0, "x")),
                                          (32, (0, 0, 0, 0, 0, float("nan")))])
def test_step_codes_refuse_bad_input(step, errors):
    with pytest.raises(mf.FitError):
        mf.step_codes(step, errors)


def test_share_of_the_n_pair_runs_from_zero_to_one():
    share = mf.n_share(KNOWN, [0.1, 0.6, 1.1])
    assert share[0] < 0.01
    assert share[1] == pytest.approx(0.5, abs=0.02)
    assert share[2] > 0.99


def test_step_offset_is_carried_by_the_n_pair():
    fit = known_channel(b=200e-6, lstep_v=45e-6)
    low, high = mf.step_offset(fit, [0.1, 1.1], 40)
    assert abs(low) < 0.01 * abs(high)
    assert high == pytest.approx(200e-6 + 8 * 45e-6, rel=0.01)


def step_sweeps(fit, codes=(32, 48)):
    """VOUTP - VOUTN along the VICM sweep at VID = 0 for each step code, and the Gm the fit divides by."""
    gm = mf.gm_curve(fit.gm, VICM, VDD)
    vod = {}
    for code in codes:
        p, n = mf.outputs(fit, VICM, 0.0, 8, VDD, VDD / 2, step=code)
        vod[code] = p - n
    return vod, gm


@pytest.mark.parametrize("b, lstep", [(200e-6, 45e-6), (-300e-6, -38e-6), (0.0, 90e-6)])
def test_step_fit_recovers_b_and_lstep_with_their_signs(b, lstep):
    fit = known_channel(b=b, lstep_v=lstep, vos=20e-6)
    vod, gm = step_sweeps(fit)
    got = mf.fit_step(VICM, vod, gm, fit.rf, fit.gm)
    # the model's pairs compress a little even at 1 mV, so the read offsets sit within 1 % of the known ones
    assert got.lstep_v == pytest.approx(lstep, rel=0.01)
    assert got.b == pytest.approx(b, abs=0.01 * abs(b) + 1e-6)
    assert got.offset == pytest.approx(20e-6, abs=1e-6)
    assert got.code == 48
    assert got.linearity_pct < 1.0


def test_step_fit_reads_a_code_below_the_reset_code():
    fit = known_channel(lstep_v=45e-6)
    vod, gm = step_sweeps(fit, codes=(32, 10))
    assert mf.fit_step(VICM, vod, gm, fit.rf, fit.gm).lstep_v == pytest.approx(45e-6, rel=0.01)


def test_step_fit_reports_a_step_that_is_not_linear_in_the_share():
    fit = known_channel(lstep_v=45e-6)
    vod, gm = step_sweeps(fit)
    share = mf.n_share(fit.gm, VICM)
    bent = {32: vod[32], 48: vod[48] + fit.rf * gm * 16 * 20e-6 * share * (1 - share)}
    got = mf.fit_step(VICM, bent, gm, fit.rf, fit.gm)
    assert 5 < got.linearity_pct < 30


def test_step_fit_refuses_bad_input():
    fit = known_channel(lstep_v=45e-6)
    vod, gm = step_sweeps(fit)
    bad_cases = [
        (vod, gm, fit.rf, {48: vod[48]}),  # no reset code
        (vod, gm, fit.rf, {**vod, 40: vod[48]}),  # three codes
        (vod, gm, fit.rf, {32: vod[32], 64: vod[48]}),
        (vod, gm, fit.rf, {32: vod[32], 48: vod[48][:-1]}),
        (vod, gm, fit.rf, {32: vod[32], 48: list(vod[48][:-1]) + [float("nan")]}),
        (vod, gm, fit.rf, {32: vod[32], 48: None}),
        (vod, gm, fit.rf, {32: vod[32], 48: vod[32]}),  # a dead DAC
        (vod, gm[:-1], fit.rf, vod),
        (vod, -gm, fit.rf, vod),
        (vod, gm, -fit.rf, vod),
        (vod, gm, fit.rf, [vod[32], vod[48]]),
    ]
    for _, g, rf, sweeps in bad_cases:
        with pytest.raises(mf.FitError):
            mf.fit_step(VICM, sweeps, g, rf, fit.gm)
    with pytest.raises(mf.FitError):  # a sweep that never leaves the hand-overs
        mid = np.linspace(0.5, 0.7, 41)
        mf.fit_step(mid, {32: np.zeros(41), 48: np.ones(41) * 1e-3}, np.full(41, 50e-6), fit.rf, fit.gm)


def test_channel_fit_keeps_the_step_terms_through_its_record():
    fit = known_channel(b=1e-4, lstep_v=4e-5, step_bit_err=ERRORS)
    again = mf.ChannelFit.from_dict(json.loads(json.dumps(fit.as_dict())))
    assert again.b == 1e-4 and again.lstep_v == 4e-5 and again.step_bit_err == ERRORS
    params = mf.va_params(again)
    assert params["lstep"] == 4e-5 and params["b"] == 1e-4
    assert [params[f"serr{k}"] for k in range(6)] == list(ERRORS)


def test_channel_fit_refuses_bit_errors_of_the_wrong_length():
    record = known_channel().as_dict()
    record["step_bit_err"] = [0.0] * 5
    with pytest.raises(mf.FitError):
        mf.ChannelFit.from_dict(record)


# ---- the Python equations against the compiled model ----

def test_python_equations_equal_the_compiled_model(tmp_path):
    """VOUTP and VOUTN of the compiled model in ngspice against model_fit.outputs at a few points: VICM near
    either rail and at mid-rail, VID of +-1 mV and +-20 mV, codes 3 and 12, overload points on the fold clip and
    where the idle pair turns on, one point in the output clamp, and VID = 0 with an offset."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    fit = mf.ChannelFit.from_dict(json.load(open(os.path.join(CASES, "model_typical_fit.json"), encoding="utf-8")))
    fit.vos = 150e-6
    clamped = mf.ChannelFit.from_dict(fit.as_dict())
    clamped.rf = 1e6  # the pairs' full current then asks for more than the output swing
    stepped = mf.ChannelFit.from_dict(fit.as_dict())
    stepped.b, stepped.lstep_v, stepped.step_bit_err = 200e-6, 45e-6, ERRORS
    osdi = tmp_path / "quarail.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "quarail.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    fits = {"qrm": fit, "qrc": clamped, "qrs": stepped}
    # VICM, VID, CM code, step code, model
    points = [(0.15, 0.001, 3, 32, "qrm"), (0.6, -0.001, 12, 32, "qrm"), (1.05, 0.02, 3, 32, "qrm"),
              (0.45, -0.02, 12, 32, "qrm"), (0.6, 0.2, 8, 32, "qrc"), (0.3, 0.45, 8, 32, "qrm"),
              (0.9, -0.08, 8, 32, "qrm"), (0.6, 0.0, 8, 32, "qrm"), (1.05, 0.0, 8, 50, "qrs"),
              (0.15, 0.0, 8, 0, "qrs"), (0.6, 0.001, 8, 63, "qrs"), (0.9, -0.02, 5, 17, "qrs")]
    models = {name: " ".join(f"{k}={v:.12g}" for k, v in mf.va_params(f).items()) for name, f in fits.items()}
    lines = ["* model against its Python equations", "vdd VDD 0 dc 1.2", "vref VREF 0 dc 0.6",
             *(f".model {name} quarail_channel {params}" for name, params in models.items())]
    for k, (vicm, vid, code, step, model) in enumerate(points):
        lines += [f"vp{k} INP{k} 0 dc {vicm + vid / 2}", f"vn{k} INN{k} 0 dc {vicm - vid / 2}"]
        lines += [f"vt{k}{b} T{k}{b} 0 dc {1.2 if code >> b & 1 else 0}" for b in range(4)]
        lines += [f"vs{k}{b} S{k}{b} 0 dc {1.2 if step >> b & 1 else 0}" for b in range(6)]
        pins = " ".join([f"T{k}{b}" for b in range(4)] + [f"S{k}{b}" for b in range(6)])
        lines.append(f"n{k} VDD 0 INP{k} INN{k} OP{k} ON{k} VREF {pins} {model}")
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
    for k, (vicm, vid, code, step, model) in enumerate(points):
        p, n = mf.outputs(fits[model], [vicm], vid, code, 1.2, 0.6, step=step)
        assert got[f"v(op{k})"] == pytest.approx(p[0], abs=1e-7)
        assert got[f"v(on{k})"] == pytest.approx(n[0], abs=1e-7)
    # VICM 1.05 V, step 50: the N pair alone carries 200 uV of step and 17.7 codes of trim
    offset = 150e-6 + 200e-6 + 17.7 * 45e-6
    gain = fit.rf * mf.gm_curve(fit.gm, [1.05], 1.2)[0]
    assert got["v(op8)"] - got["v(on8)"] == pytest.approx(gain * offset, rel=0.01)
    assert got["v(op4)"] == pytest.approx(1.1, abs=1e-3)  # in the clamp: held 0.1 V from VDD
    assert got["v(op7)"] - got["v(on7)"] == pytest.approx(fit.rf * 150e-6 * mf.gm_curve(fit.gm, [0.6], 1.2)[0],
                                                          rel=0.01)


def test_compiled_model_noise_and_response_equal_the_python_equations(tmp_path):
    """.noise and .ac of the compiled model in ngspice: the input-referred spectrum at VICM 0.3 V and 0.6 V against
    model_fit.noise_psd, so the model's noise sources really reach ngspice, and the response against
    Gm Rf H(f)."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    fit = known_channel()
    osdi = tmp_path / "quarail.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "quarail.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    params = " ".join(f"{k}={v:.12g}" for k, v in mf.va_params(fit).items())
    results = {}
    for vicm in (0.3, 0.6):
        lines = ["* model noise and response against its Python equations", "vdd VDD 0 dc 1.2",
                 "vref VREF 0 dc 0.6", f".model qrm quarail_channel {params}", f"vdp INP 0 dc {vicm} ac 1",
                 f"vdn INN 0 dc {vicm}", *[f"vt{b} T{b} 0 dc {1.2 if b == 3 else 0}" for b in range(4)],
                 *[f"vs{b} S{b} 0 dc {1.2 if b == 5 else 0}" for b in range(6)],
                 "n0 VDD 0 INP INN OP ON VREF T0 T1 T2 T3 S0 S1 S2 S3 S4 S5 qrm", ".control", f"pre_osdi {osdi}",
                 "set wr_singlescale", "noise v(OP, ON) vdp dec 10 0.5 5k", "setplot previous",
                 "wrdata noise.txt inoise_spectrum", "destroy all", "ac dec 10 1k 1meg",
                 "let hr = real(v(OP) - v(ON))", "let hi = imag(v(OP) - v(ON))", "wrdata ac.txt hr hi", ".endc",
                 ".end"]
        deck = tmp_path / "noise.sp"
        deck.write_text("\n".join(lines) + "\n")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
        assert run.returncode == 0, run.stdout + run.stderr
        noise = np.loadtxt(tmp_path / "noise.txt")
        response = np.loadtxt(tmp_path / "ac.txt")
        results[vicm] = (noise, response)
    for vicm, (noise, response) in results.items():
        f, got = noise[:, 0], noise[:, 1] ** 2
        assert len(f) == 41
        assert got == pytest.approx(mf.noise_psd(fit, vicm, f, 1.2), rel=1e-3)
    # near the rail one pair carries the doubled tail: more noise than at mid-rail
    assert results[0.3][0][0, 1] > 1.1 * results[0.6][0][0, 1]
    f, h = results[0.6][1][:, 0], results[0.6][1][:, 1] + 1j * results[0.6][1][:, 2]
    gain = fit.rf * mf.gm_curve(fit.gm, [0.6], 1.2)[0]
    assert h == pytest.approx(gain * mf.tia_response(fit.tia, f), rel=1e-4)
