"""Synthetic Quarail parts for the trim tests: the output common mode of the architecture's equations.

Per side, the TIA input carries a common-mode current (1 - k) (I_P - I_N) / 2, where k is the compensation
gain relative to its ideal, k = g (1 + 0.02 (code - 8)), and I_P - I_N runs from +4 uA (P pair alone, low
VICM) to -4 uA (N pair alone) through two logistic hand-overs centred at 4/9 and 5/9 of the 1.2 V rail. The
TIA turns it into VREF - Rf (1 - k) (I_P - I_N) / 2 with Rf = 200 kOhm, so the signed residual falls 16 mV a
code (units other than 1, 2, 4, 8 make it non-linear, as mismatched trim units do). The ideal code, where k = 1, is 8 + (1/g - 1) / 0.02. A small bump that no code removes (bump_mv at
mid-rail), a ramp that no code removes (ramp_mv a volt of VICM, as a tail's DIBL makes) and an offset step between the pairs on the differential output make it less ideal.
"""

import math

VREF = 0.6
RF = 200e3
SPAN_A = 4e-6  # I_P - I_N at the P-only end


def vicm_plan(vdd=1.2, margin=0.1, step=0.025):
    n = round((vdd - 2 * margin) / step)
    return [margin + (vdd - 2 * margin) * i / n for i in range(n + 1)]


def handover(v, centre, width=0.03):
    return 1.0 / (1.0 + math.exp(-(v - centre) / width))


def ip_minus_in(v, vdd=1.2):
    """I_P - I_N: +4 uA at the bottom, 0 between the hand-overs, -4 uA at the top."""
    return SPAN_A * (1.0 - handover(v, 4 / 9 * vdd) - handover(v, 5 / 9 * vdd))


def gain_for_optimum(code_opt):
    """Compensation gain g that puts the ideal (k = 1) at a fractional code."""
    return 1.0 / (1.0 + 0.02 * (code_opt - 8))


def weight(code, units=(1, 2, 4, 8)):
    """The code as the trim units add it up: units other than 1, 2, 4, 8 model mismatched (non-linear) units."""
    return sum(u for bit, u in enumerate(units) if int(code) >> bit & 1) + (code - int(code))


def sweep(code, g, bump_mv=2.0, offset_mv=(3.0, -4.0), gain_vv=10.0, plan=None, units=(1, 2, 4, 8), ramp_mv=0.0):
    """[(vicm, voutp, voutn)] of one code."""
    out = []
    for v in plan or vicm_plan():
        k = g * (1.0 + 0.02 * (weight(code, units) - 8))
        i_cm = (1.0 - k) * ip_minus_in(v) / 2.0
        cm = VREF - RF * i_cm + bump_mv * 1e-3 * math.exp(-(((v - 0.6) / 0.05) ** 2)) + ramp_mv * 1e-3 * (v - 0.6)
        share_n = handover(v, 0.6, 0.05)  # offset moves from the P pair's to the N pair's
        vos = (offset_mv[0] * (1 - share_n) + offset_mv[1] * share_n) * 1e-3
        vd = gain_vv * vos
        out.append((v, cm + vd / 2.0, cm - vd / 2.0))
    return out


def part(g, **kw):
    """A reader: code -> sweep."""
    return lambda code: sweep(code, g, **kw)


def exhaustive_best(g, **kw):
    """The best code by brute force, for checking (least shift; ties to the code nearer 8)."""
    shifts = {}
    for c in range(16):
        cm = [(p + n) / 2 for _, p, n in sweep(c, g, **kw)]
        shifts[c] = max(cm) - min(cm)
    least = min(shifts.values())
    return min((c for c in shifts if shifts[c] == least), key=lambda c: abs(c - 8)), shifts
