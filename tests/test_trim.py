# ------------------------------------------------------------------------------------------------------------
# test_trim.py  Tests of the production trim
# ------------------------------------------------------------------------------------------------------------

import math
import os

import pytest

import synthetic
from quarail import trim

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
        trim.trim_part(trim.table_reader(rows))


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
        trim.trim_part(reader)


def test_short_sweep_raises():
    with pytest.raises(trim.ReadingError, match="missing readings"):
        trim.trim_part(lambda c: part(8.0)(c)[:-1])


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
        trim.trim_part(flat)


def test_channel_that_ignores_the_code_fails_the_part():
    # Outputs move with VICM but not with the code (dead trim). A few uV of reading noise keeps the stale
    # check from catching it first.
    def reader(c):
        return [(v, p + 1e-6 * ((c * 7 + i) % 5), n) for i, (v, p, n) in enumerate(synthetic.sweep(3, 1.3))]
    with pytest.raises(trim.DeadResponse, match="flat response"):
        trim.trim_part(reader)


def test_one_flat_sweep_fails_the_part():
    live = part(6.2)
    dead = lambda c: [(v, 0.7, 0.5) for v in trim.vicm_steps()] if c == 12 else live(c)
    with pytest.raises(trim.DeadResponse, match="same at every VICM step"):
        trim.trim_part(dead)


def test_repeated_stale_sweep_fails_the_part():
    live = part(6.2)
    stale = lambda c: live(8) if c == 12 else live(c)  # the tester hands back the last sweep for code 12
    with pytest.raises(trim.StaleReading, match="same sweep"):
        trim.trim_part(stale)


def test_repeated_stale_reading_within_a_sweep_fails_the_part():
    live = part(6.2)
    def stale(c):
        s = list(live(c))
        for i in range(21, 26):  # the output reading holds while VICM steps on
            s[i] = (s[i][0], s[20][1], s[20][2])
        return s
    with pytest.raises(trim.StaleReading, match="identical readings"):
        trim.trim_part(stale)


@pytest.mark.parametrize("side, value", [(1, 1.01), (1, 0.19), (2, 1.05), (2, 0.15)])
def test_clipped_output_fails_the_part(side, value):
    def reader(c):
        s = [list(r) for r in part(8.0)(c)]
        s[-1][side] = value
        return [tuple(r) for r in s]
    with pytest.raises(trim.OutputOutOfRange):
        trim.trim_part(reader)


def test_untrimmed_swing_of_the_whole_rail_clips():
    # Without compensation the outputs swing +-0.4 V plus the offset, outside the window.
    with pytest.raises(trim.OutputOutOfRange):
        trim.trim_part(synthetic.part(0.0))


@pytest.mark.parametrize("code_opt, end", [(-3.0, 0), (19.0, 15)])
def test_optimum_outside_the_range_fails_the_part(code_opt, end):
    for search in ("linear", "exhaustive"):
        with pytest.raises(trim.OptimumOutOfRange, match=f"best code {end} "):
            trim.trim_part(part(code_opt), search=search)


def test_optimum_just_inside_the_range_passes():
    assert trim.trim_part(part(0.2)).code == 0
    assert trim.trim_part(part(14.8)).code == 15


def test_shift_above_guard_fails_the_part():
    with pytest.raises(trim.ShiftAboveGuard):
        trim.trim_part(part(8.0, bump_mv=50.0))
    assert trim.trim_part(part(8.0, bump_mv=40.0)).code == 8


def test_guard_is_a_parameter():
    with pytest.raises(trim.ShiftAboveGuard):
        trim.trim_part(part(5.3), guard_mv=4.0)


@pytest.mark.parametrize("scale", [-1.0, 3.0, 0.3])
def test_response_far_from_the_expected_slope_fails_the_part(scale):
    # residual slope reversed, too steep, too shallow
    def reader(c):
        return synthetic.sweep(8 + scale * (c - 8), synthetic.gain_for_optimum(8.0))
    with pytest.raises(trim.DeadResponse):
        trim.trim_part(reader)


def test_expected_slope_and_vref_are_parameters():
    # part with a 0.66 V reference and half the Rf (-8 mV a code)
    def reader(c):
        return [(v, p * 0.5 + 0.36, n * 0.5 + 0.36) for v, p, n in synthetic.sweep(c, synthetic.gain_for_optimum(6.4))]
    with pytest.raises(trim.DeadResponse):
        trim.trim_part(reader, vref=0.66, expected_slope_mv=-20.0, slope_band=(0.8, 1.25))
    r = trim.trim_part(reader, vref=0.66, expected_slope_mv=-8.0)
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
