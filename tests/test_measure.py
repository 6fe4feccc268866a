# ------------------------------------------------------------------------------------------------------------
# test_measure.py  Tests of the bench measurements
# ------------------------------------------------------------------------------------------------------------

import math

import pytest

from quarail import measure


# ============================================================================================================
# Gm spread
# ============================================================================================================

def test_gm_spread_known_answer():
    # 5 uS off a 50 uS mean
    assert measure.gm_spread_pct([50e-6, 55e-6, 45e-6, 50e-6]) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("gm", [[44.0, 52.0, 52.0, 52.0], [52.0, 52.0, 52.0, 44.0],
                                [56.0, 48.0, 48.0, 48.0], [48.0, 48.0, 48.0, 56.0]])
def test_gm_spread_picks_the_largest_deviation_either_sign_and_order(gm):
    # odd one 6 off a mean of 50, the rest 2 off
    assert measure.gm_spread_pct(gm) == pytest.approx(12.0, rel=1e-9)


def test_gm_spread_is_relative_to_the_mean_not_the_first_value():
    # The mean is 51.333, so 56 is 9.09 % off. Taken from the first value the spread would read 16.7 %.
    assert measure.gm_spread_pct([48.0, 50.0, 56.0]) == pytest.approx(100 * 4.6667 / 51.3333, rel=1e-4)
    assert measure.gm_spread_pct([56.0, 50.0, 48.0]) == pytest.approx(100 * 4.6667 / 51.3333, rel=1e-4)


@pytest.mark.parametrize("gm", [None, [], [50.0], [50.0, None], [50.0, "51"], [50.0, math.nan],
                                [50.0, math.inf], "50 51", [0.0, 0.0], [-1.0, -2.0]])
def test_gm_spread_bad_input_raises(gm):
    with pytest.raises(measure.MeasureError):
        measure.gm_spread_pct(gm)


# ============================================================================================================
# Output common mode and its shift
# ============================================================================================================

def test_cm_shift_known_answer():
    # CM 0.60, 0.60, 0.63 V. The sum would read 60 mV and the difference 100 mV.
    assert measure.cm_shift([0.60, 0.65, 0.62], [0.60, 0.55, 0.64]) == pytest.approx(0.030, abs=1e-12)


def test_cm_shift_ignores_the_differential_output():
    assert measure.cm_shift([0.60, 0.70, 0.80], [0.60, 0.50, 0.40]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("p, n", [([0.58, 0.60, 0.64], [0.58, 0.60, 0.64]), ([0.64, 0.60, 0.58], [0.64, 0.60, 0.58])])
def test_cm_shift_either_order(p, n):
    assert measure.cm_shift(p, n) == pytest.approx(0.06, abs=1e-12)


def test_output_cm_values():
    assert measure.output_cm([0.7, 0.5], [0.5, 0.5]) == pytest.approx([0.6, 0.5])


@pytest.mark.parametrize("p, n", [([0.6, 0.6], [0.6]), ([0.6, None], [0.6, 0.6]), ([0.6, "x"], [0.6, 0.6]),
                                  ([0.6, math.nan], [0.6, 0.6]), ([0.6], [0.6]), (None, [0.6, 0.6])])
def test_cm_shift_bad_input_raises(p, n):
    with pytest.raises(measure.MeasureError):
        measure.cm_shift(p, n)


# ============================================================================================================
# CMRR
# ============================================================================================================

def test_cmrr_known_answers():
    assert measure.cmrr_db(10.0, 0.01).db == pytest.approx(60.0, abs=1e-9)
    c = measure.cmrr_db(complex(0, 10.0), complex(-0.0006, 0.0008))  # |A_cm| = 1e-3, 80 dB
    assert c.db == pytest.approx(80.0, abs=1e-9) and not c.capped and c.note == ""


def test_cmrr_swapped_gains_read_negative():
    assert measure.cmrr_db(0.01, 10.0).db == pytest.approx(-60.0, abs=1e-9)


def test_cmrr_caps_at_200_db_where_the_cm_gain_is_zero_and_says_so():
    c = measure.cmrr_db(9.8, 0.0)
    assert c.db == 200.0 and c.capped and "capped at 200 dB" in c.note
    assert measure.cmrr_db(9.8, 1e-12).capped  # below 1e-10 of A_dm
    assert not measure.cmrr_db(9.8, 1e-8).capped


@pytest.mark.parametrize("dm, cm", [(None, 0.01), (10.0, None), ("10", 0.01), (10.0, math.nan),
                                    (complex(math.inf, 0), 0.01), (0.0, 0.01), (True, 0.01)])
def test_cmrr_bad_input_raises(dm, cm):
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db(dm, cm)


# ============================================================================================================
# The worst of several values
# ============================================================================================================

@pytest.mark.parametrize("values", [[60.5, 72.1], [72.1, 60.5]])
def test_worst_of_a_minimum_figure_is_the_smallest(values):
    assert measure.worst(values, "min") == 60.5


@pytest.mark.parametrize("values", [[12.0, 30.0, 18.0], [30.0, 18.0, 12.0]])
def test_worst_of_a_maximum_figure_is_the_largest(values):
    assert measure.worst(values, "max") == 30.0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_cmrr_keeps_the_result(order):
    a, b = measure.cmrr_db(10.0, 0.001), measure.cmrr_db(10.0, 0.01)  # 80 and 60 dB
    pair = [a, b] if order == 0 else [b, a]
    assert measure.worst(pair, "min") is b


@pytest.mark.parametrize("values, limit", [([], "min"), (None, "max"), ([1.0, None], "max"), ([1.0, "2"], "min"),
                                           ([1.0, math.nan], "max"), ([1.0, 2.0], "worst")])
def test_worst_bad_input_raises(values, limit):
    with pytest.raises(measure.MeasureError):
        measure.worst(values, limit)


# ============================================================================================================
# Input offset and gain match
# ============================================================================================================

def test_input_offset_known_answer_between_steps():
    vicm = [0.1, 0.2, 0.3, 0.4]
    voutp = [0.61, 0.62, 0.64, 0.66]
    voutn = [0.60, 0.60, 0.60, 0.60]
    # VOUTP - VOUTN is 0.02 V at 0.2 V and 0.04 V at 0.3 V: 0.03 V at 0.25 V, over a gain of 10
    assert measure.input_offset(vicm, voutp, voutn, 10.0, 0.25) == pytest.approx(3e-3)
    assert measure.input_offset(vicm, voutp, voutn, complex(0, -10.0), 0.4) == pytest.approx(6e-3)
    assert measure.input_offset(vicm, voutp, voutn, 10.0, 0.1) == pytest.approx(1e-3)


def test_input_offset_keeps_the_sign_of_the_differential_output():
    vicm = [0.1, 0.2]
    assert measure.input_offset(vicm, [0.59, 0.59], [0.60, 0.60], 5.0, 0.15) == pytest.approx(-2e-3)
    assert measure.input_offset(vicm, [0.60, 0.60], [0.59, 0.59], 5.0, 0.15) == pytest.approx(2e-3)


@pytest.mark.parametrize("vicm, p, n, g, at", [
    ([0.1, 0.2], [0.6, 0.6], [0.6, 0.6], 10.0, 0.3),
    ([0.2, 0.1], [0.6, 0.6], [0.6, 0.6], 10.0, 0.15),
    ([0.1, 0.2], [0.6], [0.6, 0.6], 10.0, 0.15),
    ([0.1, 0.2], [0.6, "x"], [0.6, 0.6], 10.0, 0.15),
    ([0.1, 0.2], [0.6, float("nan")], [0.6, 0.6], 10.0, 0.15),
    ([0.1, 0.2], [0.6, 0.6], [0.6, 0.6], 0.0, 0.15),
    ([0.1, 0.2], [0.6, 0.6], [0.6, 0.6], None, 0.15),
    ([0.1], [0.6], [0.6], 10.0, 0.1),
])
def test_input_offset_bad_input_raises(vicm, p, n, g, at):
    with pytest.raises(measure.MeasureError):
        measure.input_offset(vicm, p, n, g, at)


def test_match_known_answer_and_both_orders():
    assert measure.match_pct(10.0, 10.5) == pytest.approx(500 / 10.25 / 10)
    assert measure.match_pct(10.5, 10.0) == pytest.approx(-500 / 10.25 / 10)
    assert measure.match_pct(10.0, 20.0) == pytest.approx(100 * 10 / 15)


@pytest.mark.parametrize("a, b", [(None, 10.0), (10.0, "x"), (0.0, 0.0), (-5.0, 4.0), (float("inf"), 1.0)])
def test_match_bad_input_raises(a, b):
    with pytest.raises(measure.MeasureError):
        measure.match_pct(a, b)


# ============================================================================================================
# Hand-over figures
# ============================================================================================================

SPAN = [0.3 + 0.01 * k for k in range(61)]  # 0.3 to 0.9 V in 10 mV steps


def ramp_vod(slope, start=0.5, width=0.1, offset=1e-3):
    """VOUTP - VOUTN flat, then rising at `slope` V/V from `start` over `width`, then flat."""
    return [offset + slope * min(max(v - start, 0.0), width) for v in SPAN]


def test_handover_known_answer():
    # 5 mV/V of output a volt of VICM over G = 10: 66.02 dB, and 0.5 mV of output step is 50 uV at the input
    vod = ramp_vod(5e-3)
    c = measure.handover_cmrr(SPAN, vod, 10.0, 0.3, 0.9)
    assert c.db == pytest.approx(20 * math.log10(10.0 / 5e-3), abs=0.1) and not c.capped
    assert c.db == pytest.approx(66.02, abs=0.01)
    assert measure.handover_pp(SPAN, vod, 10.0, 0.3, 0.9) == pytest.approx(50e-6, rel=1e-6)


def test_handover_catches_a_factor_of_two():
    assert measure.handover_cmrr(SPAN, ramp_vod(10e-3), 10.0, 0.3, 0.9).db == pytest.approx(60.00, abs=0.01)
    assert measure.handover_cmrr(SPAN, ramp_vod(5e-3), 20.0, 0.3, 0.9).db == pytest.approx(72.04, abs=0.01)
    assert measure.handover_pp(SPAN, ramp_vod(10e-3), 10.0, 0.3, 0.9) == pytest.approx(100e-6, rel=1e-6)
    assert measure.handover_pp(SPAN, ramp_vod(5e-3), 20.0, 0.3, 0.9) == pytest.approx(25e-6, rel=1e-6)


def test_handover_sign_of_the_step_and_of_the_gain_do_not_matter():
    # A swapped ratio would read -66 dB; a falling step or an inverting gain reads as the rising one.
    for vod, g in ((ramp_vod(-5e-3), 10.0), (ramp_vod(5e-3), -10.0), (ramp_vod(5e-3), complex(0, 10.0))):
        assert measure.handover_cmrr(SPAN, vod, g, 0.3, 0.9).db == pytest.approx(66.02, abs=0.01)
        assert measure.handover_pp(SPAN, vod, g, 0.3, 0.9) == pytest.approx(50e-6, rel=1e-6)


def test_handover_logistic_step_reads_its_peak_slope():
    # A 0.8 mV output step through a logistic 30 mV wide peaks at 0.8e-3 / (4 x 0.03) = 6.67 mV/V; the
    # 10 mV steps read within 0.1 dB of it.
    vod = [0.8e-3 / (1 + math.exp(-(v - 0.55) / 0.03)) for v in SPAN]
    want = 20 * math.log10(10.0 / (0.8e-3 / 0.12))
    assert measure.handover_cmrr(SPAN, vod, 10.0, 0.3, 0.9).db == pytest.approx(want, abs=0.1)
    assert measure.handover_pp(SPAN, vod, 10.0, 0.3, 0.9) == pytest.approx(0.8e-3 / 10, rel=0.01)


def test_handover_reads_only_the_span():
    # a step outside 0.4 to 0.8 V is not seen
    vod = ramp_vod(5e-3, start=0.82, width=0.05)
    assert measure.handover_pp(SPAN, vod, 10.0, 0.4, 0.8) == 0.0
    assert measure.handover_cmrr(SPAN, vod, 10.0, 0.4, 0.8).capped
    assert measure.handover_cmrr(SPAN, vod, 10.0, 0.3, 0.9).db == pytest.approx(66.02, abs=0.01)


def test_handover_worst_of_two_temperatures_in_both_orders():
    low = measure.handover_cmrr(SPAN, ramp_vod(10e-3), 10.0, 0.3, 0.9)
    high = measure.handover_cmrr(SPAN, ramp_vod(5e-3), 10.0, 0.3, 0.9)
    assert measure.worst([low, high], "min") is low and measure.worst([high, low], "min") is low
    assert measure.worst([50e-6, 100e-6], "max") == 100e-6 == measure.worst([100e-6, 50e-6], "max")


@pytest.mark.parametrize("vicm, vod, g, lo, hi, step", [
    (None, ramp_vod(5e-3), 10.0, 0.3, 0.9, None),
    (SPAN, None, 10.0, 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3)[:-1], 10.0, 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3)[:30] + ["x"] + ramp_vod(5e-3)[31:], 10.0, 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3)[:30] + [float("nan")] + ramp_vod(5e-3)[31:], 10.0, 0.3, 0.9, None),
    (SPAN[::-1], ramp_vod(5e-3), 10.0, 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3), 0.0, 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3), None, 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3), "10", 0.3, 0.9, None),
    (SPAN, ramp_vod(5e-3), 10.0, 0.25, 0.9, None),     # the sweep starts above the span
    (SPAN, ramp_vod(5e-3), 10.0, 0.3, 0.95, None),     # and ends below it
    (SPAN, ramp_vod(5e-3), 10.0, 0.9, 0.3, None),
    (SPAN[::3], ramp_vod(5e-3)[::3], 10.0, 0.3, 0.9, 0.0101),  # 30 mV steps where 10 mV are asked for
])
def test_handover_bad_input_raises(vicm, vod, g, lo, hi, step):
    with pytest.raises(measure.MeasureError):
        measure.handover_cmrr(vicm, vod, g, lo, hi, max_step=step)
    with pytest.raises(measure.MeasureError):
        measure.handover_pp(vicm, vod, g, lo, hi, max_step=step)
