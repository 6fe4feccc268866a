# ------------------------------------------------------------------------------------------------------------
# test_trim.py  Tests of the production trim
# ------------------------------------------------------------------------------------------------------------

import math
import os

import pytest

import step_part
import synthetic
from quarail import trim
from quarail import trim_procedure as procedure

# ============================================================================================================
# Synthetic parts and tables
# ============================================================================================================

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
POINTS = len(trim.vicm_steps())  # 41 VICM steps, 0.1 to 1.1 V


def table(name):
    return trim.table_reader(trim.load_table(os.path.join(CASES, name)))


def part(code_opt, **kw):
    return synthetic.part(synthetic.gain_for_optimum(code_opt), **kw)


def with_reading(reader, code, index, reading):
    """The reader, with one reading of one code replaced."""
    def read(c):
        s = list(reader(c))
        if c == code:
            s[index] = reading
        return s
    return read


# ============================================================================================================
# The VICM plan
# ============================================================================================================

def test_plan_covers_the_rail_in_25_mv_steps():
    plan = trim.vicm_steps()
    assert plan[0] == pytest.approx(0.1) and plan[-1] == pytest.approx(1.1)
    assert len(plan) == 41
    assert max(b - a for a, b in zip(plan, plan[1:])) <= 0.025 + 1e-12


# ============================================================================================================
# A synthetic response with a known best code
# ============================================================================================================

@pytest.mark.parametrize("search", ["linear", "exhaustive"])
def test_table_part_known_best_code(search):
    r = trim.trim_part(table("part_best5.txt"), search=search)
    assert r.code == 5
    assert r.shift_mv == pytest.approx(5.07, abs=0.05)  # 0.3 code of residual (4.8 mV) plus the bump
    assert r.untrimmed_shift_mv == pytest.approx(45.67, abs=0.05)
    assert r.slope_mv_per_code == pytest.approx(-16.0, rel=0.1)
    assert r.readings == r.sweeps * POINTS


def test_exhaustive_reads_every_code_and_counts_readings():
    r = trim.trim_part(table("part_best5.txt"), search="exhaustive")
    assert r.sweeps == 16 and r.readings == 16 * 41
    assert sorted(r.shifts_mv) == list(range(16))


def test_linear_search_reads_fewer_codes():
    r = trim.trim_part(table("part_best5.txt"), search="linear")
    assert r.sweeps <= 7 and r.readings == r.sweeps * 41


@pytest.mark.parametrize("code_opt", [0.55, 1.2, 2.5, 3.9, 5.3, 6.6, 7.49, 7.51, 8.0, 8.49, 8.51, 9.7, 11.2,
                                      12.8, 13.6, 14.4])
def test_linear_search_agrees_with_exhaustive(code_opt):
    g = synthetic.gain_for_optimum(code_opt)
    want, _ = synthetic.exhaustive_best(g)
    lin = trim.trim_part(synthetic.part(g), search="linear")
    exh = trim.trim_part(synthetic.part(g), search="exhaustive")
    assert lin.code == exh.code == want
    assert lin.readings < exh.readings


@pytest.mark.parametrize("units", [(1, 2, 4, 10.4), (1, 2, 4, 5.6), (1, 2, 4, 4.5), (1.3, 2, 4, 8), (1, 2.5, 4, 8),
                                   (1.1, 2.1, 3.8, 8.3)])
@pytest.mark.parametrize("code_opt", [3.0, 5.3, 7.5, 8.6, 12.0])
def test_linear_search_agrees_with_exhaustive_with_mismatched_units(units, code_opt):
    # A mismatched unit bends the residual, so the prediction from codes 4, 8 and 12 misses. The walk to the
    # least shift must still end on the exhaustive choice.
    g = synthetic.gain_for_optimum(code_opt)
    want, _ = synthetic.exhaustive_best(g, units=units)
    lin = trim.trim_part(synthetic.part(g, units=units), search="linear")
    assert lin.code == trim.trim_part(synthetic.part(g, units=units), search="exhaustive").code == want


def test_linear_search_walks_to_a_least_shift_away_from_the_residual_zero():
    # The residual is linear with its zero at code 5, but a mid-rail hand-over glitch that grows 10 mV a
    # code moves the least shift to code 7 (40, 38, 36 and 48 mV for codes 5 to 8).
    plan = trim.vicm_steps()
    def reader(c):
        out = []
        for v in plan:
            step = 1.0 - synthetic.handover(v, 0.533) - synthetic.handover(v, 0.667)  # +1 .. -1
            cm = 0.6 - 8e-3 * (c - 5) * -step + 10e-3 * (c - 9) * math.exp(-(((v - 0.6) / 0.05) ** 2))
            out.append((v, cm + 0.01, cm - 0.01 + 1e-4 * v))
        return out
    lin = trim.trim_part(reader, search="linear")
    exh = trim.trim_part(reader, search="exhaustive")
    assert exh.code == 7 and lin.code == 7 and lin.search == "linear"
    assert exh.shifts_mv[7] == pytest.approx(36.0, abs=0.1)
    assert exh.residuals_mv[5] == pytest.approx(0.0, abs=0.5)
    assert lin.sweeps < 16


def test_linear_search_reads_every_code_when_the_residual_bends():
    # With the MSB unit 44 % short, code 8 adds less than code 7 and the shift is not convex in the code.
    g = synthetic.gain_for_optimum(5.3)
    want, _ = synthetic.exhaustive_best(g, units=(1, 2, 4, 4.5))
    lin = trim.trim_part(synthetic.part(g, units=(1, 2, 4, 4.5)), search="linear")
    assert lin.code == want == 9
    assert lin.search == "linear, then exhaustive" and lin.sweeps == 16


# ============================================================================================================
# Unequal readings in both orders (the best code)
# ============================================================================================================

@pytest.mark.parametrize("code_opt, best", [(7.3, 7), (8.7, 9), (6.8, 7), (9.2, 9)])
def test_best_code_either_side_of_reset(code_opt, best):
    for search in ("linear", "exhaustive"):
        assert trim.trim_part(part(code_opt), search=search).code == best


@pytest.mark.parametrize("code_opt, other", [(7.5, 7), (8.5, 9)])
def test_tie_goes_to_the_code_nearer_8(code_opt, other):
    # The ideal code sits midway between 8 and its neighbour, so both tie within a 0.1 mV window.
    for search in ("linear", "exhaustive"):
        r = trim.trim_part(part(code_opt), search=search, tie_mv=0.1)
        assert abs(r.shifts_mv[8] - r.shifts_mv[other]) < 0.1
        assert r.code == 8


def test_pick_in_both_orders():
    assert trim._pick({5: 3.0, 6: 4.0}, 0.0) == 5
    assert trim._pick({6: 4.0, 5: 3.0}, 0.0) == 5
    assert trim._pick({11: 2.0, 10: 2.5}, 0.0) == 11
    assert trim._pick({10: 2.5, 11: 2.0}, 0.0) == 11
    assert trim._pick({6: 2.0, 9: 2.0}, 0.0) == 9  # tie goes nearer 8
    assert trim._pick({9: 2.0, 6: 2.0}, 0.0) == 9
    assert trim._pick({7: 2.0, 10: 2.0}, 0.0) == 7
    assert trim._pick({10: 2.0, 7: 2.0}, 0.0) == 7


# ============================================================================================================
# Missing and garbled readings raise
# ============================================================================================================

def test_missing_reading_in_a_table_raises():
    with pytest.raises(trim.ReadingError, match="missing"):
        trim.trim_part(table("part_missing.txt"), search="exhaustive")


def test_garbled_reading_in_a_table_raises():
    with pytest.raises(trim.ReadingError, match="garbled"):
        trim.load_table(os.path.join(CASES, "part_garbled.txt"))


def test_missing_sweep_raises():
    rows = [r for r in trim.load_table(os.path.join(CASES, "part_best5.txt")) if r[0] != 4]
    with pytest.raises(trim.ReadingError, match="code 4: the sweep is missing"):
        trim.trim_part(trim.table_reader(rows), search="linear")


@pytest.mark.parametrize("bad", [
    None,
    (0.6, None, 0.6),
    (0.6, "0.61x", 0.6),
    (0.6, float("nan"), 0.6),
    (0.6, 0.6, float("inf")),
    (0.6, 0.6),
    (0.6, 0.6, 0.6, 0.6),
    (0.6, True, 0.6),
    "0.6 0.6 0.6",
    (0.9, 0.6, 0.6),  # the VICM of another step
])
def test_garbled_or_missing_reading_raises(bad):
    reader = with_reading(part(8.0), 8, 20, bad)
    with pytest.raises(trim.ReadingError):
        trim.trim_part(reader, search="linear")


def test_short_sweep_raises():
    with pytest.raises(trim.ReadingError, match="missing readings"):
        trim.trim_part(lambda c: part(8.0)(c)[:-1], search="linear")


def test_garbled_table_rows_raise():
    with pytest.raises(trim.ReadingError):
        trim.table_reader([(16, 0.1, 0.6, 0.6)])
    with pytest.raises(trim.ReadingError):
        trim.table_reader([(8, 0.1, 0.6)])


# ============================================================================================================
# The part fails
# ============================================================================================================

def test_all_flat_readings_fail_the_part():
    flat = lambda c: [(v, 0.6, 0.6) for v in trim.vicm_steps()]
    with pytest.raises(trim.DeadResponse):
        trim.trim_part(flat, search="linear")


def test_channel_that_ignores_the_code_fails_the_part():
    # Outputs move with VICM but not with the code (dead trim). A few uV of reading noise keeps the stale
    # check from catching it first.
    def reader(c):
        return [(v, p + 1e-6 * ((c * 7 + i) % 5), n) for i, (v, p, n) in enumerate(synthetic.sweep(3, 1.3))]
    with pytest.raises(trim.DeadResponse, match="flat response"):
        trim.trim_part(reader, search="linear")


def test_one_flat_sweep_fails_the_part():
    live = part(6.2)
    dead = lambda c: [(v, 0.7, 0.5) for v in trim.vicm_steps()] if c == 12 else live(c)
    with pytest.raises(trim.DeadResponse, match="same at every VICM step"):
        trim.trim_part(dead, search="linear")


def test_repeated_stale_sweep_fails_the_part():
    live = part(6.2)
    stale = lambda c: live(8) if c == 12 else live(c)  # the tester hands back the last sweep for code 12
    with pytest.raises(trim.StaleReading, match="same sweep"):
        trim.trim_part(stale, search="linear")


def test_repeated_stale_reading_within_a_sweep_fails_the_part():
    live = part(6.2)
    def stale(c):
        s = list(live(c))
        for i in range(21, 26):  # the output reading holds while VICM steps on
            s[i] = (s[i][0], s[20][1], s[20][2])
        return s
    with pytest.raises(trim.StaleReading, match="identical readings"):
        trim.trim_part(stale, search="linear")


@pytest.mark.parametrize("side, value", [(1, 1.01), (1, 0.19), (2, 1.05), (2, 0.15)])
def test_clipped_output_fails_the_part(side, value):
    def reader(c):
        s = [list(r) for r in part(8.0)(c)]
        s[-1][side] = value
        return [tuple(r) for r in s]
    with pytest.raises(trim.OutputOutOfRange):
        trim.trim_part(reader, search="linear")


def test_untrimmed_swing_of_the_whole_rail_clips():
    # Without compensation the outputs swing +-0.4 V plus the offset, outside the window.
    with pytest.raises(trim.OutputOutOfRange):
        trim.trim_part(synthetic.part(0.0), search="linear")


@pytest.mark.parametrize("code_opt, end", [(-3.0, 0), (19.0, 15)])
def test_optimum_outside_the_range_fails_the_part(code_opt, end):
    for search in ("linear", "exhaustive"):
        with pytest.raises(trim.OptimumOutOfRange, match=f"best code {end} "):
            trim.trim_part(part(code_opt), search=search)


def test_optimum_just_inside_the_range_passes():
    assert trim.trim_part(part(0.2), search="linear").code == 0
    assert trim.trim_part(part(14.8), search="linear").code == 15


def test_shift_above_guard_fails_the_part():
    with pytest.raises(trim.ShiftAboveGuard):
        trim.trim_part(part(8.0, bump_mv=50.0), search="linear")
    assert trim.trim_part(part(8.0, bump_mv=40.0), search="linear").code == 8


def test_guard_is_a_parameter():
    with pytest.raises(trim.ShiftAboveGuard):
        trim.trim_part(part(5.3), search="linear", guard_mv=4.0)


@pytest.mark.parametrize("scale", [-1.0, 3.0, 0.3])
def test_response_far_from_the_expected_slope_fails_the_part(scale):
    # residual slope reversed, too steep, too shallow
    def reader(c):
        return synthetic.sweep(8 + scale * (c - 8), synthetic.gain_for_optimum(8.0))
    with pytest.raises(trim.DeadResponse):
        trim.trim_part(reader, search="linear")


def test_expected_slope_and_vref_are_parameters():
    # part with a 0.66 V reference and half the Rf (-8 mV a code)
    def reader(c):
        return [(v, p * 0.5 + 0.36, n * 0.5 + 0.36) for v, p, n in synthetic.sweep(c, synthetic.gain_for_optimum(6.4))]
    with pytest.raises(trim.DeadResponse):
        trim.trim_part(reader, search="linear", vref=0.66, expected_slope_mv=-20.0, slope_band=(0.8, 1.25))
    r = trim.trim_part(reader, search="linear", vref=0.66, expected_slope_mv=-8.0)
    assert r.code == 6 and r.slope_mv_per_code == pytest.approx(-8.0, rel=0.1)


def test_part_failures_are_trim_errors_and_return_no_code():
    assert issubclass(trim.StaleReading, trim.DeadResponse)
    for e in (trim.OutputOutOfRange, trim.DeadResponse, trim.OptimumOutOfRange, trim.ShiftAboveGuard):
        assert issubclass(e, trim.PartFailed) and issubclass(e, trim.TrimError)
    assert not issubclass(trim.ReadingError, trim.PartFailed)


def test_residual_sign_and_size():
    r = trim.trim_part(part(5.3), search="exhaustive")
    # Above the ideal code the part is over-compensated, and its CM falls from the P end to the N end.
    g = synthetic.gain_for_optimum(5.3)  # residual Rf x 4 uA x (1 - g) at code 8
    assert r.residuals_mv[8] == pytest.approx(800.0 * (1.0 - g), rel=0.01)  # -45.7 mV
    assert r.residuals_mv[2] > 0 > r.residuals_mv[6]
    assert math.isclose(r.shifts_mv[5], min(r.shifts_mv.values()))


# ============================================================================================================
# Sparse search
# ============================================================================================================

SPARSE = list(trim.SPARSE_VICM)


def sparse_part(code_opt, **kw):
    return synthetic.part(synthetic.gain_for_optimum(code_opt), plan=SPARSE, **kw)


def on_plan(reader, plan=SPARSE):
    """A reader that hands back only the readings of a finer sweep that lie on the plan's steps."""
    def read(code):
        sweep = reader(code)
        if sweep is None:
            return None
        return [r for r in sweep if any(abs(r[0] - v) < 1e-6 for v in plan)]
    return read


def test_sparse_plan_spans_the_rail_and_is_dense_at_the_hand_overs():
    plan = trim.SPARSE_VICM
    assert len(plan) == 10 and all(b > a for a, b in zip(plan, plan[1:]))
    assert plan[0] == pytest.approx(0.1) and plan[-1] == pytest.approx(1.1)
    below_vswn = [v for v in plan if 0.35 < v < 4 / 9 * 1.2]
    above_vswp = [v for v in plan if 5 / 9 * 1.2 < v < 0.85]
    assert len(below_vswn) == 2 and len(above_vswp) == 3
    # every point lies on the 41-step plan, so a 41-step table serves both searches
    fine = trim.vicm_steps()
    assert all(min(abs(v - f) for f in fine) < 1e-9 for v in plan)


def test_sparse_search_on_the_typical_readings():
    # Channel 0 of a nominal typical run on the transistors (tests/cases/trim_typical.txt): the exhaustive
    # search on 41 steps picks code 9 at 13.41 mV and leaves 17.79 mV at code 8.
    full = table("trim_typical.txt")
    exh = trim.trim_part(full, search="exhaustive")
    sparse = trim.trim_part(on_plan(full), search="sparse")
    assert exh.code == sparse.code == 9
    assert sparse.readings == 30 and sparse.sweeps == 3 and sorted(sparse.shifts_mv) == [8, 9, 12]
    assert sparse.search == "sparse"
    assert sparse.shift_mv == pytest.approx(exh.shift_mv, abs=0.05) == pytest.approx(13.41, abs=0.01)
    assert sparse.untrimmed_shift_mv == pytest.approx(17.79, abs=0.01)
    assert sparse.slope_mv_per_code == pytest.approx(-13.7, abs=0.3)
    # the line through codes 8 and 12 predicts every code within 1.5 mV of its 41-step shift
    for c in range(16):
        assert sparse.predicted_mv[c] == pytest.approx(exh.shifts_mv[c], abs=1.5), c
    assert sparse.bend_mv == pytest.approx(0.6, abs=0.3)


def test_sparse_search_on_a_table_part():
    r = trim.trim_part(on_plan(table("part_best5.txt")), search="sparse")
    assert r.code == 5 and r.readings == 30
    assert r.shift_mv == pytest.approx(5.07, abs=0.05)
    assert r.untrimmed_shift_mv == pytest.approx(45.67, abs=0.05)


@pytest.mark.parametrize("code_opt", [0.55, 1.2, 2.6, 3.9, 5.3, 6.6, 7.49, 7.51, 8.0, 8.49, 8.51, 9.7, 11.2,
                                      12.8, 13.6, 14.4])
def test_sparse_search_agrees_with_exhaustive_in_30_readings(code_opt):
    # An ideal code midway between two codes away from 8 (2.5) makes a tie that a fourth code settles.
    g = synthetic.gain_for_optimum(code_opt)
    want, _ = synthetic.exhaustive_best(g)
    sparse = trim.trim_part(synthetic.part(g, plan=SPARSE), search="sparse")
    assert sparse.code == trim.trim_part(synthetic.part(g), search="exhaustive").code == want
    assert sparse.readings <= 30 and sparse.readings == sparse.sweeps * len(SPARSE)


def test_sparse_prediction_of_a_linear_part_is_exact():
    g = synthetic.gain_for_optimum(6.2)
    r = trim.trim_part(synthetic.part(g, plan=SPARSE), search="sparse")
    _, shifts = synthetic.exhaustive_best(g, plan=SPARSE)
    for c in range(16):
        assert r.predicted_mv[c] == pytest.approx(shifts[c] * 1e3, abs=1e-6)
    sweeps = {c: trim.Sweep(c, *zip(*synthetic.sweep(c, g, plan=SPARSE))) for c in (8, 12)}
    for c in (3, 10, 15):
        cm = [(p + n) / 2 for _, p, n in synthetic.sweep(c, g, plan=SPARSE)]
        assert trim.predict_cm(sweeps, c) == pytest.approx(cm, abs=1e-12)


MISSES = {
    # The lines through the codes read assume binary-weighted units. A mismatched unit that no read code holds
    # apart from the others, or an MSB short enough that code 8 lands below code 7, is not seen: the pick is a
    # code read, one or two codes from the least shift, and no read code bends enough to show it.
    ((1, 2, 4, 5.6), 5.9): "MSB 30 % short: code 8 at 5.0 mV, code 6 best at 2.8 mV",
    ((1, 2, 4, 4.5), 5.9): "MSB 44 % short: code 9 at 6.7 mV, code 6 best at 2.8 mV",
    ((1.3, 2, 4, 8), 3.5): "LSB 30 % long: code 4 at 8.8 mV, code 3 best at 3.8 mV",
    ((1.3, 2, 4, 8), 11.6): "LSB 30 % long: code 12 at 6.0 mV, code 11 best at 4.5 mV",
    ((1, 2.5, 4, 8), 3.5): "bit 1 25 % long: code 4 at 8.8 mV, code 3 best at 2.0 mV",
    ((1, 2.5, 4, 8), 7.7): "bit 1 25 % long: code 8 at 4.8 mV, code 7 best at 3.6 mV",
    ((1, 2.5, 4, 8), 11.6): "bit 1 25 % long: code 12 at 6.0 mV, code 11 best at 2.7 mV",
}


@pytest.mark.parametrize("units", [(1, 2, 4, 10.4), (1, 2, 4, 5.6), (1, 2, 4, 4.5), (1.3, 2, 4, 8), (1, 2.5, 4, 8),
                                   (1.1, 2.1, 3.8, 8.3)])
@pytest.mark.parametrize("code_opt", [3.0, 3.5, 5.3, 5.9, 7.5, 7.7, 8.6, 11.6, 12.0])
def test_sparse_search_with_mismatched_units(units, code_opt, request):
    if (units, code_opt) in MISSES:
        request.applymarker(pytest.mark.xfail(reason=MISSES[(units, code_opt)], strict=True))
    g = synthetic.gain_for_optimum(code_opt)
    want, _ = synthetic.exhaustive_best(g, units=units)
    sparse = trim.trim_part(synthetic.part(g, units=units, plan=SPARSE), search="sparse")
    assert sparse.code == trim.trim_part(synthetic.part(g, units=units), search="exhaustive").code == want


def test_sparse_search_reads_every_code_when_a_prediction_bends():
    # With the MSB unit 44 % short the line through codes 8 and 12 predicts code 7, whose CM reads 30 mV off.
    g = synthetic.gain_for_optimum(3.9)
    units = (1, 2, 4, 4.5)
    want, _ = synthetic.exhaustive_best(g, units=units)
    r = trim.trim_part(synthetic.part(g, units=units, plan=SPARSE), search="sparse")
    assert r.search == "sparse, then every code" and r.sweeps == 16 and r.readings == 160
    assert r.bend_mv == pytest.approx(30.5, abs=0.1)
    assert r.code == want == 4


def curved_part(curvature, code_opt=9.6, plan=None):
    """A residual curved in the code between codes 8 and 12: k = g (1 + 0.02 (c - 8) + curvature (c - 8)(c - 12))."""
    g = synthetic.gain_for_optimum(code_opt)

    def reader(code):
        out = []
        for v in plan or trim.vicm_steps():
            k = g * (1.0 + 0.02 * (code - 8) + curvature * (code - 8) * (code - 12))
            cm = (synthetic.VREF - synthetic.RF * (1.0 - k) * synthetic.ip_minus_in(v) / 2.0
                  + 2e-3 * math.exp(-(((v - 0.6) / 0.05) ** 2)))
            out.append((v, cm + 0.01, cm - 0.01))
        return out
    return reader


def test_sparse_search_on_a_residual_curved_between_the_coarse_codes():
    # k = g (1 + 0.02 (c - 8) + curvature (c - 8)(c - 12)): the line through codes 8 and 12 misses codes 9 to 11
    # by up to 4 x curvature x 16 codes' worth. Recorded picks:
    #   curvature +0.001, ideal 9.6: bend 1.55 mV, under 0.15 code; code 10 in 30 readings, as the exhaustive
    #   curvature +0.0015, ideal 9.6: bend 2.33 mV, over 0.15 code of the 9.7 mV slope; every code read, code 10
    #   curvature -0.0015, ideal 10.7: bend 1.71 mV, under 0.15 code of the 20.9 mV slope; code 11 at 7.97 mV
    #   where the exhaustive search finds code 10 at 6.07 mV (a miss of one code, 1.9 mV)
    r = trim.trim_part(curved_part(0.001, 9.6, SPARSE), search="sparse")
    assert (r.code, r.readings, r.search) == (10, 30, "sparse")
    assert r.bend_mv == pytest.approx(1.55, abs=0.02)
    assert trim.trim_part(curved_part(0.001, 9.6), search="exhaustive").code == 10

    r = trim.trim_part(curved_part(0.0015, 9.6, SPARSE), search="sparse")
    assert (r.code, r.readings, r.search) == (10, 160, "sparse, then every code")
    r = trim.trim_part(curved_part(0.001, 9.6, SPARSE), search="sparse", bend_lsb=0.1)
    assert r.search == "sparse, then every code"

    r = trim.trim_part(curved_part(-0.0015, 10.7, SPARSE), search="sparse")
    exh = trim.trim_part(curved_part(-0.0015, 10.7), search="exhaustive")
    assert (r.code, r.readings, r.search) == (11, 30, "sparse")
    assert r.shift_mv == pytest.approx(7.97, abs=0.02)
    assert (exh.code, round(exh.shift_mv, 2), round(exh.shifts_mv[11], 2)) == (10, 6.07, 7.97)


def test_sparse_search_misses_a_feature_between_its_steps():
    # A CM bump 20 mV wide at VICM 0.525 V, between the plan's 0.45 and 0.60 V steps, that grows 3 mV a code
    # from code 11 down. The sparse plan never sees it: code 9 (6.23 mV on its steps, 10.65 mV on 41 steps),
    # where the exhaustive search picks code 10 at 9.34 mV.
    g = synthetic.gain_for_optimum(9.4)

    def bumped(plan):
        def read(c):
            bump = 3e-3 * (c - 11)
            return [(v, p + bump * math.exp(-(((v - 0.525) / 0.02) ** 2)), n + bump * math.exp(-(((v - 0.525) / 0.02) ** 2)))
                    for v, p, n in synthetic.sweep(c, g, plan=plan)]
        return read
    r = trim.trim_part(bumped(SPARSE), search="sparse")
    exh = trim.trim_part(bumped(None), search="exhaustive")
    assert (r.code, r.readings) == (9, 30) and r.shift_mv == pytest.approx(6.23, abs=0.02)
    assert exh.code == 10 and exh.shift_mv == pytest.approx(9.34, abs=0.02)
    assert exh.shifts_mv[9] == pytest.approx(10.65, abs=0.02)


@pytest.mark.parametrize("code_opt, best", [(7.3, 7), (8.7, 9), (6.8, 7), (9.2, 9), (10.3, 10), (10.7, 11)])
def test_sparse_best_code_either_side_of_reset(code_opt, best):
    r = trim.trim_part(sparse_part(code_opt), search="sparse")
    assert r.code == best and r.readings == 30
    assert r.shift_mv == pytest.approx(min(r.shifts_mv.values()))


@pytest.mark.parametrize("code_opt, other", [(7.5, 7), (8.5, 9)])
def test_sparse_tie_goes_to_the_code_nearer_8(code_opt, other):
    r = trim.trim_part(sparse_part(code_opt), search="sparse", tie_mv=0.1)
    assert abs(r.predicted_mv[8] - r.predicted_mv[other]) < 0.1
    assert r.code == 8 and r.readings == 20


def test_sparse_residual_sign_and_size():
    # Above the ideal code the part is over-compensated, and its CM falls from the P end to the N end. On the
    # sparse plan the quarters hold 0.1 and 0.3 V, and 0.9 and 1.1 V, all on the flat ends.
    g = synthetic.gain_for_optimum(5.3)
    r = trim.trim_part(synthetic.part(g, plan=SPARSE), search="sparse")
    assert r.residuals_mv[8] == pytest.approx(800.0 * (1.0 - g), rel=0.01)  # -45.7 mV
    assert r.residuals_mv[12] < r.residuals_mv[8] < 0 < r.residuals_mv[5] - r.residuals_mv[8]
    assert r.slope_mv_per_code == pytest.approx(-16.9, abs=0.1)  # two codes on the quarters' two points each
    assert r.code == 5 and r.predicted_mv[5] == pytest.approx(r.shift_mv, abs=1e-9)


# Missing and garbled readings on the sparse plan

def test_sparse_missing_sweep_raises():
    with pytest.raises(trim.ReadingError, match="code 12: the sweep is missing"):
        trim.trim_part(lambda c: None if c == 12 else sparse_part(8.0)(c), search="sparse")


@pytest.mark.parametrize("bad", [
    None,
    (0.6, None, 0.6),
    (0.6, "0.61x", 0.6),
    (0.6, float("nan"), 0.6),
    (0.6, 0.6, float("-inf")),
    (0.6, 0.6),
    (0.6, True, 0.6),
    "0.6 0.6 0.6",
    (0.625, 0.6, 0.6),  # a 41-step point where the plan has 0.6 V
])
@pytest.mark.parametrize("code", [8, 12, 9])
def test_sparse_garbled_or_missing_reading_raises(bad, code):
    reader = with_reading(sparse_part(8.7), code, 4, bad)
    with pytest.raises(trim.ReadingError):
        trim.trim_part(reader, search="sparse")


def test_sparse_short_or_fine_sweep_raises():
    with pytest.raises(trim.ReadingError, match="9 readings for 10 VICM steps"):
        trim.trim_part(lambda c: sparse_part(8.0)(c)[:-1], search="sparse")
    with pytest.raises(trim.ReadingError, match="41 readings for 10 VICM steps"):
        trim.trim_part(part(8.0), search="sparse")


def test_sparse_table_with_a_missing_reading_raises():
    with pytest.raises(trim.ReadingError, match="missing"):
        trim.trim_part(on_plan(table("part_missing.txt")), search="sparse")


# The part fails on the sparse plan

def test_sparse_flat_and_code_blind_parts_fail():
    with pytest.raises(trim.DeadResponse):
        trim.trim_part(lambda c: [(v, 0.6, 0.6) for v in SPARSE], search="sparse")

    def blind(c):
        return [(v, p + 1e-6 * ((c * 7 + i) % 5), n)
                for i, (v, p, n) in enumerate(synthetic.sweep(3, 1.3, plan=SPARSE))]
    with pytest.raises(trim.DeadResponse, match="flat response"):
        trim.trim_part(blind, search="sparse")


def test_sparse_one_flat_sweep_fails_the_part():
    live = sparse_part(6.2)
    with pytest.raises(trim.DeadResponse, match="same at every VICM step"):
        trim.trim_part(lambda c: [(v, 0.7, 0.5) for v in SPARSE] if c == 12 else live(c), search="sparse")


def test_sparse_stale_readings_fail_the_part():
    live = sparse_part(6.2)
    with pytest.raises(trim.StaleReading, match="same sweep"):
        trim.trim_part(lambda c: live(8) if c == 12 else live(c), search="sparse")
    with pytest.raises(trim.StaleReading, match="same sweep"):
        trim.trim_part(lambda c: live(12) if c == 6 else live(c), search="sparse")  # the confirming read

    def held(c):
        s = list(live(c))
        for i in range(4, 8):
            s[i] = (s[i][0], s[3][1], s[3][2])
        return s
    with pytest.raises(trim.StaleReading, match="identical readings"):
        trim.trim_part(held, search="sparse")


@pytest.mark.parametrize("code", [8, 12, 9])
@pytest.mark.parametrize("side, value", [(1, 1.01), (1, 0.19), (2, 1.05), (2, 0.15)])
def test_sparse_clipped_output_fails_the_part(code, side, value):
    def reader(c):
        s = [list(r) for r in sparse_part(8.7)(c)]
        if c == code:
            s[-1][side] = value
        return [tuple(r) for r in s]
    with pytest.raises(trim.OutputOutOfRange, match=f"code {code}:"):
        trim.trim_part(reader, search="sparse")


def test_sparse_untrimmed_swing_of_the_whole_rail_clips():
    with pytest.raises(trim.OutputOutOfRange):
        trim.trim_part(synthetic.part(0.0, plan=SPARSE), search="sparse")


@pytest.mark.parametrize("code_opt, end, shift", [(-3.0, 0, 61.5), (19.0, 15, 52.5)])
def test_sparse_optimum_outside_the_range_fails_the_part(code_opt, end, shift):
    with pytest.raises(trim.OptimumOutOfRange, match=f"best code {end} at the end of the range with {shift} mV"):
        trim.trim_part(sparse_part(code_opt), search="sparse")


def test_sparse_optimum_just_inside_the_range_passes():
    assert trim.trim_part(sparse_part(0.2), search="sparse").code == 0
    assert trim.trim_part(sparse_part(14.8), search="sparse").code == 15


def test_sparse_shift_above_guard_fails_the_part():
    with pytest.raises(trim.ShiftAboveGuard, match="best code 8 leaves 50.0 mV"):
        trim.trim_part(sparse_part(8.0, bump_mv=50.0), search="sparse")
    assert trim.trim_part(sparse_part(8.0, bump_mv=40.0), search="sparse").code == 8
    with pytest.raises(trim.ShiftAboveGuard):
        trim.trim_part(sparse_part(5.3), search="sparse", guard_mv=4.0)


@pytest.mark.parametrize("scale, reason", [(-1.0, "far from"), (2.5, "far from"), (0.3, "flat response")])
def test_sparse_response_far_from_the_expected_slope_fails_the_part(scale, reason):
    # residual slope reversed, too steep, too shallow (codes 8 and 12 read as 8 and 8 + 4 x scale)
    def reader(c):
        return synthetic.sweep(8 + scale * (c - 8), synthetic.gain_for_optimum(8.0), plan=SPARSE)
    with pytest.raises(trim.DeadResponse, match=reason):
        trim.trim_part(reader, search="sparse")


def test_unknown_search_raises():
    with pytest.raises(ValueError, match="search must be"):
        trim.trim_part(part(8.0), search="binary")


def test_default_search_is_the_production_one():
    r = trim.trim_part(sparse_part(9.3))
    assert r.search == "sparse" and r.readings <= 30
    assert r.code == trim.trim_part(sparse_part(9.3), search="sparse").code


def test_the_picked_code_keeps_its_readings_for_the_step_trim():
    r = trim.trim_part(sparse_part(9.3))
    rows = trim.reset_readings(r)
    assert [v for v, _, _ in rows] == pytest.approx(SPARSE)
    assert rows == tuple(tuple(x) for x in sparse_part(9.3)(r.code))


# ============================================================================================================
# Step trim
# ============================================================================================================

STEP_PLAN = list(trim.STEP_VICM)
LSB = step_part.LSB_V


def step_trim(step_v, **kw):
    """The step trim of a synthetic channel, its reset sweep taken on the CM plan as the CM trim leaves it."""
    options = {k: kw.pop(k) for k in list(kw) if k in ("other_code", "expected_mv", "vicm", "max_readings")}
    reset = step_part.sweep(trim.STEP_RESET_CODE, step_v, SPARSE, **kw)
    return trim.trim_step(step_part.part(step_v, STEP_PLAN, **kw), reset, **options)


def test_step_plan_lies_on_the_cm_plan_within_the_span():
    assert set(trim.STEP_VICM) <= set(trim.SPARSE_VICM)
    assert trim.STEP_VICM[0] == pytest.approx(0.3) and trim.STEP_VICM[-1] == pytest.approx(trim.TRIM_VDD - 0.3)


def test_step_known_part_picks_its_code_and_residual():
    # b = +0.5 mV: 11.63 codes of -43 uV, so code 44 leaves 0.016 mV of step, 0.16 mV at the output
    r = step_trim(0.5e-3)
    assert r.code == 44 and r.predicted_code == 44
    assert r.codes_read == (32, 48, 43, 44, 45)
    assert r.readings == 20
    assert r.pp_mv == pytest.approx(0.16, abs=0.005)
    assert r.untrimmed_pp_mv == pytest.approx(5.0, abs=0.02)
    assert r.untrimmed_step_mv == pytest.approx(5.0, abs=0.02)
    assert r.slope_mv_per_code == pytest.approx(-0.43, rel=0.01)
    assert sorted(r.pp_by_code_mv) == [32, 43, 44, 45, 48]
    assert r.pp_by_code_mv[43] > r.pp_mv < r.pp_by_code_mv[45]


def test_step_of_the_other_sign_picks_below_the_reset_code():
    r = step_trim(-0.3e-3)  # 6.98 codes: code 25
    assert r.code == 25 == step_part.best_code(-0.3e-3, STEP_PLAN)
    assert r.untrimmed_step_mv == pytest.approx(-3.0, abs=0.02)


def test_step_without_a_step_keeps_the_reset_code_in_fewer_readings():
    r = step_trim(0.0)
    assert r.code == 32 and r.codes_read == (32, 48, 31, 33) and r.readings == 15
    assert r.pp_mv == pytest.approx(0.0, abs=1e-9)


def test_step_trim_does_not_count_the_reset_sweep():
    r = step_trim(0.5e-3)
    assert r.readings == 4 * len(STEP_PLAN)
    assert sorted(r.taken) == sorted(r.codes_read)


@pytest.mark.parametrize("step_mv", [-1.3, -0.81, -0.27, -0.02, 0.02, 0.11, 0.27, 0.81, 1.3])
def test_step_pick_equals_every_code_read_on_a_linear_dac(step_mv):
    r = step_trim(step_mv * 1e-3)
    assert r.code == step_part.best_code(step_mv * 1e-3, STEP_PLAN)
    assert r.readings <= trim.STEP_READINGS


# The carry at 31/32: bit 5's weight error e5 (codes) moves every code at or above 32 by e5 / 2 and every code
# below by -e5 / 2, so the step from 31 to 32 is 1 + e5 LSB. The line through 32 and 48 sees none of it; the
# predicted code and the pick by measurement are recorded for each case.
CARRY_CASES = [
    # e5, step (mV), predicted, picked
    (+0.9, +0.05, 33, 33),
    (+0.9, +0.00, 32, 32),
    (+0.9, -0.03, 31, 31),
    (+0.9, -0.06, 30, 31),
    (+0.9, -0.10, 29, 30),
    (-0.9, +0.05, 34, 34),
    (-0.9, +0.00, 32, 32),
    (-0.9, -0.03, 32, 31),
    (-0.9, -0.06, 31, 30),
    (-0.9, -0.10, 30, 29),
]


@pytest.mark.parametrize("e5, step_mv, predicted, picked", CARRY_CASES)
def test_step_carry_error_is_picked_by_measurement(e5, step_mv, predicted, picked):
    errors = (0, 0, 0, 0, 0, e5)
    r = step_trim(step_mv * 1e-3, errors=errors)
    assert (r.predicted_code, r.code) == (predicted, picked)
    assert r.code == step_part.best_code(step_mv * 1e-3, STEP_PLAN, errors=errors)
    assert r.readings <= trim.STEP_READINGS


@pytest.mark.parametrize("e5", [+0.9, -0.9])
def test_step_carry_error_within_half_an_lsb_of_inl_loses_nothing(e5):
    # Steps 13.7 uV apart over +-1.2 mV; exact ties between two codes may go either way, so the peak-to-peak
    # is compared, not the code.
    errors = (0, 0, 0, 0, 0, e5)
    for k in range(-87, 88):
        step = k * 13.7e-6
        r = step_trim(step, errors=errors)
        best = step_part.best_code(step, STEP_PLAN, errors=errors)
        d = [step_part.vod(v, best, step, errors=errors) for v in STEP_PLAN]
        assert r.pp_mv <= (max(d) - min(d)) * 1e3 + 1e-9, f"step {step * 1e3:.4f} mV"


# A carry error of 2.5 LSB (INL 1.25 LSB, beyond the 0.5 LSB that the DAC is held to over codes 16 to 48) puts
# the least peak-to-peak two or three codes from the predicted one, out of reach of its neighbours.
@pytest.mark.parametrize("e5, step_mv, picked, best", [
    pytest.param(+2.5, -0.10, 29, 31, marks=pytest.mark.xfail(
        strict=True, reason="carry error of 2.5 LSB: predicted 28, read 27 to 29, best 31")),
    pytest.param(-2.5, -0.07, 32, 29, marks=pytest.mark.xfail(
        strict=True, reason="carry error of 2.5 LSB: predicted 32, read 31 to 33, best 29")),
])
def test_step_carry_error_beyond_the_dac_limit(e5, step_mv, picked, best):
    errors = (0, 0, 0, 0, 0, e5)
    r = step_trim(step_mv * 1e-3, errors=errors)
    assert step_part.best_code(step_mv * 1e-3, STEP_PLAN, errors=errors) == best
    assert r.code == picked
    assert r.code == best


@pytest.mark.parametrize("scale, error, reason", [
    (0.0, trim.StaleReading, "read the same sweep"),
    (0.2, trim.StepDacDead, "flat response"),
    (3.0, trim.StepDacDead, "far from its slope"),
    (-1.0, trim.StepDacReversed, "the wrong sign"),
])
def test_step_dead_far_or_reversed_dac_fails_the_part(scale, error, reason):
    with pytest.raises(error, match=reason):
        step_trim(0.2e-3, lsb_v=scale * LSB)
    assert issubclass(error, trim.PartFailed)


def test_step_slope_just_inside_its_band_passes():
    assert step_trim(0.2e-3, lsb_v=0.55 * LSB).code == step_part.best_code(0.2e-3, STEP_PLAN, lsb_v=0.55 * LSB)
    assert step_trim(0.2e-3, lsb_v=1.9 * LSB).code == step_part.best_code(0.2e-3, STEP_PLAN, lsb_v=1.9 * LSB)


@pytest.mark.parametrize("step_mv, where", [(1.36, "at 64"), (1.32, "at 63"), (-1.36, "at 0"), (-1.4, "at -1")])
def test_step_code_at_an_end_fails_the_part(step_mv, where):
    with pytest.raises(trim.StepCodeAtEnd):
        step_trim(step_mv * 1e-3)


def test_step_code_next_to_an_end_passes():
    assert step_trim(1.28e-3).code == 62
    assert step_trim(-1.32e-3).code == 1


def test_step_trim_stays_within_its_readings():
    counts = [step_trim(mv * 1e-5).readings for mv in range(-130, 131, 7)]
    assert max(counts) == trim.STEP_READINGS and min(counts) >= 3 * len(STEP_PLAN)
    with pytest.raises(ValueError, match="exceed 20 readings"):
        step_trim(0.5e-3, vicm=(0.3, 0.42, 0.54, 0.66, 0.78, 0.9))


@pytest.mark.parametrize("bad", [
    None,
    (0.6, None, 0.6),
    (0.6, "0.61x", 0.6),
    (0.6, float("nan"), 0.6),
    (0.6, 0.6),
    "0.6 0.6 0.6",
    (0.9, 0.6, 0.6),  # the VICM of another point
])
def test_step_garbled_or_missing_reading_raises(bad):
    def reader(c):
        s = step_part.sweep(c, 0.5e-3, STEP_PLAN)
        if c == 48:
            s[2] = bad
        return s
    with pytest.raises(trim.ReadingError):
        trim.trim_step(reader, step_part.sweep(32, 0.5e-3, SPARSE))


def test_step_short_or_missing_sweep_raises():
    reset = step_part.sweep(32, 0.5e-3, SPARSE)
    with pytest.raises(trim.ReadingError, match="missing readings"):
        trim.trim_step(lambda c: step_part.sweep(c, 0.5e-3, STEP_PLAN)[:-1], reset)
    with pytest.raises(trim.ReadingError, match="the sweep is missing"):
        trim.trim_step(lambda c: None, reset)


@pytest.mark.parametrize("reset", [
    None,
    "0.3 0.6 0.6",
    [r for r in step_part.sweep(32, 0.5e-3, SPARSE) if abs(r[0] - 0.75) > 1e-9],
    [(0.75, "0.6", 0.6) if abs(r[0] - 0.75) < 1e-9 else r for r in step_part.sweep(32, 0.5e-3, SPARSE)],
    [(0.75, float("inf"), 0.6) if abs(r[0] - 0.75) < 1e-9 else r for r in step_part.sweep(32, 0.5e-3, SPARSE)],
])
def test_step_missing_or_garbled_reset_sweep_raises(reset):
    with pytest.raises(trim.ReadingError):
        trim.trim_step(step_part.part(0.5e-3, STEP_PLAN), reset)


def test_step_reset_sweep_from_a_cm_trim_without_its_code_raises():
    r = trim.trim_part(sparse_part(9.3))
    r.taken = {}
    with pytest.raises(trim.ReadingError, match="no readings at its picked code"):
        trim.reset_readings(r)


def test_step_bad_arguments_raise():
    with pytest.raises(ValueError, match="second code"):
        step_trim(0.5e-3, other_code=33)
    with pytest.raises(ValueError, match="expected change"):
        step_trim(0.5e-3, expected_mv=0.0)


# ============================================================================================================
# The trim bench's procedure
# ============================================================================================================

DECK = os.path.join(os.path.dirname(CASES), os.pardir, "benches", "trim.sp")


def test_plan_index_matches_the_deck():
    # the deck's pwl from the plan's index to VICM, against the procedure's points
    with open(DECK, encoding="utf-8") as f:
        text = f.read().replace("\n+", " ")
    line = next(l for l in text.splitlines() if l.startswith("bplan"))
    values = [float(x) for x in line[line.index("v(plan),") + 8:line.rindex(")")].replace(",", " ").split()]
    pairs = list(zip(values[::2], values[1::2]))
    assert pairs[0] == (-1.0, 0.0)
    assert [v for _, v in pairs[1:]] == pytest.approx([v for v, _ in procedure.plan_points()])
    assert [i for i, _ in pairs[1:]] == list(range(len(procedure.plan_points())))


def write_plan_sweep(path, rows, index=None):
    """A wrdata file of a sweep of the plan's index: header, then index, VICM, VOUTP, VOUTN."""
    with open(path, "w", encoding="utf-8") as f:
        f.write(" v-sweep  v(cms)  v(voutp)  v(voutn)\n")
        for i, (v, p, n) in enumerate(rows):
            f.write(f" {i if index is None else index[i]:.10e} {v:.10e} {p:.10e} {n:.10e}\n")


def plan_rows(reader, code):
    """A reader's readings placed on every point of the plan's index; the points not read take the nearest."""
    read = {round(v, 6): r for v, *r in ((r[0], r[1], r[2]) for r in reader(code))}
    out = []
    for v, _ in procedure.plan_points():
        near = min(read, key=lambda x: abs(x - v))
        out.append((v, *read[near]))
    return out


def test_read_plan_picks_the_plan_points(tmp_path):
    reader = sparse_part(9.3)
    path = tmp_path / "sweep.txt"
    write_plan_sweep(path, plan_rows(reader, 8))
    got = procedure.read_plan(str(path), trim.SPARSE_VICM)
    assert [x for r in got for x in r] == pytest.approx([x for r in reader(8) for x in r])
    assert [r[0] for r in procedure.read_plan(str(path), trim.STEP_VICM)] == pytest.approx(trim.STEP_VICM)


def test_read_plan_refuses_a_bad_file(tmp_path):
    rows = plan_rows(sparse_part(9.3), 8)
    path = tmp_path / "sweep.txt"
    with pytest.raises(procedure.BenchError, match="missing"):
        procedure.read_plan(str(path), trim.SPARSE_VICM)
    write_plan_sweep(path, rows[:-1])
    with pytest.raises(procedure.BenchError, match="points, expected"):
        procedure.read_plan(str(path), trim.SPARSE_VICM)
    write_plan_sweep(path, rows, index=[0, 1, 2, 4, 3] + list(range(5, len(rows))))
    with pytest.raises(procedure.BenchError, match="index"):
        procedure.read_plan(str(path), trim.SPARSE_VICM)
    write_plan_sweep(path, rows)
    path.write_text(path.read_text().replace("6.", "x.", 1))
    with pytest.raises(procedure.BenchError, match="not a number"):
        procedure.read_plan(str(path), trim.SPARSE_VICM)


def fake_session(run_dir, cm_codes, step_v, hot, nominal):
    """Run the procedure's jobs as the deck would, the outputs from synthetic channels (channel c with its CM
    optimum cm_codes[c] and step step_v[c]); corner phases leave empty files of the names the deck writes."""
    jobs = []
    while True:
        job = procedure.next_job(str(run_dir), 1.2, 27.0, hot, nominal)
        jobs.append(job)
        if job.kind == 0:
            return jobs
        for ch in job.read:
            cm, step = job.codes[ch]
            if job.kind == procedure.SPARSE:
                cm_rows = sparse_part(cm_codes[ch], offset_mv=(0.0, 0.0))(cm)
                steps = step_part.sweep(step, step_v[ch], SPARSE, cm_mv=0.0)
                rows = [(v, p + sp - 0.6, n + sn - 0.6) for (v, p, n), (_, sp, sn) in zip(cm_rows, steps)]
                write_plan_sweep(run_dir / f"trimsp_{ch}_c{cm}_s{step}.txt",
                                 plan_rows(lambda c: rows, cm))
            else:
                with open(run_dir / f"trim27_{ch}_c{cm}.txt", "w", encoding="utf-8") as f:
                    f.write(" v-sweep v(voutp) v(voutn)\n")
                    for v, p, n in part(cm_codes[ch])(cm):
                        f.write(f" {v:.10e} {p:.10e} {n:.10e}\n")
        if job.kind == procedure.CORNER:
            for name in corner_files(job):
                (run_dir / name).write_text("")


def corner_files(job):
    """The files that the deck writes for a corner job."""
    phase = "hot" if job.phase else "corner"
    names = [f"corner_s{job.codeset}.txt", f"witness_cm_s{job.codeset}.txt"] if job.cmsweep else []
    if job.ac:
        names += [f"ac_{phase}_{p}_{r}_s{job.codeset}.txt" for p in (0, 1) for r in "ab"]
    if job.hand:
        names += [f"handover_{phase}.txt", f"witness_{phase}.txt"]
    return names


def test_procedure_jobs_of_a_nominal_slow_run(tmp_path):
    jobs = fake_session(tmp_path, (9.3, 7.6), (0.5e-3, -0.3e-3), hot=True, nominal=True)
    kinds = [j.kind for j in jobs]
    sparse = [j for j in jobs if j.kind == procedure.SPARSE]
    assert kinds == [procedure.SPARSE] * len(sparse) + [procedure.FINE] * 16 + [procedure.CORNER] * 3 + [0]
    assert len(sparse) <= 7  # three CM codes and four step codes a channel, both channels together
    corner, reset, hot = jobs[-4:-1]
    picks = procedure.picks(str(tmp_path), nominal=True)
    assert corner.codes == {ch: (picks[ch].cm.code, picks[ch].step.code) for ch in (0, 1)}
    assert (corner.codeset, corner.cmsweep, corner.ac, corner.hand, corner.temp) == (0, True, True, True, 27.0)
    assert (reset.codeset, reset.cmsweep, reset.ac, reset.hand, reset.codes) == (1, True, True, False, {})
    assert (hot.phase, hot.temp, hot.cmsweep, hot.ac, hot.hand) == (1, procedure.HOT_TEMP, False, True, True)
    assert picks[0].step.code == 44 and picks[1].step.code == 25
    assert all(j.codes[ch][1] == trim.STEP_RESET_CODE for j in jobs if j.kind == procedure.FINE for ch in j.read)
    assert picks[0].cm.code == picks[0].reference.code


def test_procedure_jobs_of_a_sample(tmp_path):
    # a typical sample: the CM sweep alone, no AC runs, no hand-over sweep
    jobs = fake_session(tmp_path, (9.3, 7.6), (0.5e-3, -0.3e-3), hot=False, nominal=False)
    assert [j.kind for j in jobs if j.kind != procedure.SPARSE] == [procedure.CORNER, 0]
    corner = jobs[-2]
    assert (corner.codeset, corner.phase, corner.cmsweep, corner.ac, corner.hand) == (0, 0, True, False, False)
    picks = procedure.picks(str(tmp_path), nominal=False)
    assert corner.codes == {ch: (picks[ch].cm.code, picks[ch].step.code) for ch in (0, 1)}
    vectors = corner.vectors()
    assert (vectors["cmsweep"], vectors["ac"], vectors["hand"]) == (1, 0, 0)
    assert vectors["achi"] == pytest.approx(0.9) and vectors["hstop"] == pytest.approx(0.90001)
    assert vectors["read0"] == vectors["read1"] == 0
    assert not any(tmp_path.glob("ac_*")) and not any(tmp_path.glob("handover_*"))


def test_procedure_jobs_of_a_slow_sample(tmp_path):
    # a slow_cold sample: the corner phase in full, then the hot phase
    jobs = fake_session(tmp_path, (9.3, 7.6), (0.5e-3, -0.3e-3), hot=True, nominal=False)
    assert [j.kind for j in jobs if j.kind != procedure.SPARSE] == [procedure.CORNER] * 2 + [0]
    corner, hot = jobs[-3:-1]
    assert (corner.codeset, corner.phase, corner.cmsweep, corner.ac, corner.hand) == (0, 0, True, True, True)
    assert (hot.codeset, hot.phase, hot.cmsweep, hot.ac, hot.hand) == (0, 1, False, True, True)
    assert hot.temp == procedure.HOT_TEMP and hot.codes == corner.codes
    assert (hot.vectors()["ac"], hot.vectors()["hand"]) == (1, 1)


def test_procedure_jobs_of_a_nominal_typical_run(tmp_path):
    jobs = fake_session(tmp_path, (9.3, 7.6), (0.5e-3, -0.3e-3), hot=False, nominal=True)
    corner, reset = [j for j in jobs if j.kind == procedure.CORNER]
    assert (corner.cmsweep, corner.ac, corner.hand) == (True, True, True)
    assert (reset.codeset, reset.cmsweep, reset.ac, reset.hand) == (1, True, True, False)


@pytest.mark.parametrize("hot, nominal, full", [(False, False, False), (True, False, True), (False, True, True),
                                                (True, True, True)])
def test_full_corner_phase(hot, nominal, full):
    assert procedure.full_corner(hot, nominal) is full


def test_procedure_failed_part_leaves_no_job(tmp_path):
    with pytest.raises(trim.StepCodeAtEnd):
        fake_session(tmp_path, (9.3, 7.6), (2.0e-3, -0.3e-3), hot=False, nominal=False)
    path = tmp_path / procedure.JOB_FILE
    path.write_text("stale")
    with pytest.raises(trim.StepCodeAtEnd):
        procedure.next_step(str(tmp_path), 1.2, 27.0, False, False)
    assert not path.exists()


def test_job_file_names_every_vector(tmp_path):
    path = tmp_path / "job.raw"
    procedure.write_job(str(path), {"kind": 1, "vdd": 1.14})
    text = path.read_text()
    assert "No. Variables: 2" in text and "\t0\tj_kind\tnotype" in text and "\t1\tj_vdd\tnotype" in text
    assert text.endswith(" 0\t1\n\t1.14\n")


@pytest.mark.parametrize("vdd, row", [(1.2, 20), (1.14, 19), (1.32, 22)])
def test_witness_row_of_the_corner_sweep_is_nearest_mid_rail(vdd, row):
    steps = trim.vicm_steps(vdd)
    assert procedure.cm_row(vdd) == row
    assert vdd / 2 - (steps[1] - steps[0]) / 2 - 1e-12 <= steps[row] <= vdd / 2 + 1e-12


def write_witness(path, rows):
    with open(path, "w", encoding="utf-8") as f:
        f.write(" v-sweep w_rthermo w_vdd w_ibias\n")
        for i, (r, v, b) in enumerate(rows):
            f.write(f" {i:.10e} {r:.10e} {v:.10e} {b:.10e}\n")


@pytest.mark.parametrize("full", [True, False])
def test_corner_witness_read_from_the_sweep_that_ran(tmp_path, full):
    # distinct rows in both files, so a wrong file or row shows
    hand = [(100e3 + i, 1.2, 0.3 + i * 1e-3) for i in range(61)]
    cm = [(200e3 + i, 1.2, 0.5 + i * 1e-3) for i in range(41)]
    write_witness(tmp_path / ("witness_corner.txt" if full else "witness_cm_s0.txt"), hand if full else cm)
    got = procedure.corner_witness(str(tmp_path), 1.2, full)
    assert got == pytest.approx(hand[30] if full else cm[20])


@pytest.mark.parametrize("full", [True, False])
def test_corner_witness_missing_or_garbled_fails(tmp_path, full):
    with pytest.raises(procedure.BenchError, match="missing"):
        procedure.corner_witness(str(tmp_path), 1.2, full)
    # the other sweep's witness does not stand in for the one expected
    write_witness(tmp_path / ("witness_cm_s0.txt" if full else "witness_corner.txt"), [(1e5, 1.2, 0.4)] * 61)
    with pytest.raises(procedure.BenchError, match="missing"):
        procedure.corner_witness(str(tmp_path), 1.2, full)
    path = tmp_path / ("witness_corner.txt" if full else "witness_cm_s0.txt")
    write_witness(path, [(1e5, 1.2, 0.4)] * 10)
    with pytest.raises(procedure.BenchError, match="no row"):
        procedure.corner_witness(str(tmp_path), 1.2, full)
    write_witness(path, [(1e5, 1.2, 0.4)] * 61)
    path.write_text(path.read_text().replace("1.2000000000e+00", "nan", 1))
    with pytest.raises(procedure.BenchError, match="not finite"):
        procedure.corner_witness(str(tmp_path), 1.2, full)


def write_corner_sweep(path, bump_mv):
    """A corner CM sweep at 1.2 V: channel 0's output CM bumps by bump_mv[0] at mid-rail, channel 1's by
    bump_mv[1]; the differential output is flat."""
    with open(path, "w", encoding="utf-8") as f:
        f.write(" v-sweep v(voutp) v(voutn) v(voutp1) v(voutn1)\n")
        for i, v in enumerate(trim.vicm_steps(1.2)):
            cm = [0.6 + (b * 1e-3 if i == 20 else 0.0) for b in bump_mv]
            f.write(f" {v:.10e} {cm[0]:.10e} {cm[0]:.10e} {cm[1]:.10e} {cm[1]:.10e}\n")


@pytest.mark.parametrize("bump_mv", [(12.0, 5.0), (5.0, 12.0)])
def test_corner_figures_of_a_cm_sweep_alone(tmp_path, bump_mv):
    write_corner_sweep(tmp_path / "corner_s0.txt", bump_mv)
    figures = procedure.corner_figures(str(tmp_path), 0, 1.2, ["corner"], full=False)
    assert [figures[ch]["shift_mv"] for ch in (0, 1)] == pytest.approx(list(bump_mv))
    assert all(figures[ch]["cmrr"] == {} and figures[ch]["hand_pp_uv"] == [] for ch in (0, 1))


def test_corner_figures_in_full_need_the_ac_runs(tmp_path):
    write_corner_sweep(tmp_path / "corner_s0.txt", (12.0, 5.0))
    with pytest.raises(procedure.BenchError, match="ac_corner_0_a_s0.txt is missing"):
        procedure.corner_figures(str(tmp_path), 0, 1.2, ["corner"], full=True)


def test_corner_figures_refuse_a_short_or_missing_cm_sweep(tmp_path):
    with pytest.raises(procedure.BenchError, match="missing"):
        procedure.corner_figures(str(tmp_path), 0, 1.2, ["corner"], full=False)
    write_corner_sweep(tmp_path / "corner_s0.txt", (12.0, 5.0))
    text = (tmp_path / "corner_s0.txt").read_text().splitlines(True)
    (tmp_path / "corner_s0.txt").write_text("".join(text[:-1]))
    with pytest.raises(procedure.BenchError, match="VICM steps, expected 41"):
        procedure.corner_figures(str(tmp_path), 0, 1.2, ["corner"], full=False)


@pytest.mark.parametrize("vdd, row", [(1.2, 30), (1.14, 27), (1.32, 36)])
def test_witness_row_of_the_hand_over_sweep_is_mid_rail(vdd, row):
    assert procedure.hand_row(vdd) == row
    assert procedure.AC_MARGIN + row * procedure.HAND_STEP == pytest.approx(vdd / 2)


def test_deck_reads_every_job_vector_and_runs_the_ac_only_when_asked():
    with open(DECK, encoding="utf-8") as f:
        lines = f.read().splitlines()
    text = "\n".join(lines)
    job = procedure.Job(procedure.CORNER, 27.0, 1.2, codes={}, cmsweep=True)
    assert [k for k in job.vectors() if f"$&j_{k}" not in text] == []
    gate = next(i for i, l in enumerate(lines) if l.strip() == "if $acruns = 1")
    hand = next(i for i, l in enumerate(lines) if l.strip() == "if $hand = 1")
    runs = [i for i, l in enumerate(lines) if l.strip().startswith("ac ")]
    assert len(runs) == 2 and all(gate < i < hand for i in runs)
