# ----------------------------------------------------------------------------------------------------------------
# model_fit.py  Fits and equations of the channel model
# ----------------------------------------------------------------------------------------------------------------
"""Parameters of model/quarail.va from transistor sweeps, and the model's equations evaluated in Python.

The equations are those of the Verilog-A module, term for term:

    aN = L((VICM - vcn) / wn)            N pair conducting (L the logistic), fades out towards VSS
    aP = L((vcp - VICM) / wp)            P pair conducting, fades out towards VDD
    iN = aN (2 - aP),  iP = aP (2 - aN)  pair currents in units of the base tail: the active pair doubled
    g(i) = i (1 + comp) / (1 + comp i)   a pair's Gm against its current (gm/Id falls as the current rises)
    Gm = gn g(iN) + gp g(iP) - flo exp((VSS + 0.1 - VICM) / wlo) - fhi exp((VICM - VDD + 0.1) / whi)

    I_cm = sum over k of (c_k + d_k (code - 8)) B_k(VICM),
    B = 1, VICM - VDD/2, rN, rP, rN (1 - rN), rP (1 - rP)
    with rN, rP hand-overs of the residual's own (rcn, rwn, rcp, rwp)

    wN = iN / 2                          the N pair's share of the tail current, at VICM
    n = sum over k of (2^k + e_k) (s_k - 1/2) - 1/2 = step - 32 + sum over k of e_k (s_k - 1/2)
                                         the step DAC's differential current in codes: every unit is steered to
                                         one side or the other, so a bit's weight error e_k (codes) shows half
                                         its size at either setting
    x = VID + vos + wN (b + lstep n)     the input offset, the offset step b between the pairs and the step
                                         trim are added to the input
    VN = VICM + kshift |x| / 2,  VP = VICM - kshift |x| / 2
                                         each pair's common source follows its higher (N) or lower (P) input,
                                         so a large VID turns the idle pair on; aN, aP, iN, iP as above at VN, VP
    vt(i) = vs (1 + comp i) / (1 + comp)  width of a pair's tanh at pair current i
    IN = clamp(gn g(iN) vtN tanh(x / vtN), -ilimn, ilimn),  IP likewise with gp, vsp, ilimp
                                         each pair's differential current saturates at its tail current, and
                                         the fold side that takes it clips it at ilim (a knee iknee wide)
    Id = (Gm / Gm0) (IN + IP) + i_noise  Gm0 = gn g(iN) + gp g(iP) at VICM: the end falls scale the current
    S_i(f) = gN^2 enn^2 (1 + fcn / f) + gP^2 enp^2 (1 + fcp / f) + inr^2 (1 + fcr / f)
                                         noise current of the pairs (gN = (Gm / Gm0) gn g(iN)) and of the rest
                                         (fold, op-amps, Rf); input-referred S_i / Gm^2
    Y = Rf (+-Id / 2 + I_cm) through H(s) = 1 / (1 + s / (q w0) + s^2 / w0^2), w0 = 2 pi f0: the TIA loop
    VOUTP = VREF + Y(+),  VOUTN = VREF + Y(-), each clamped smoothly to VSS + vhead .. VDD - vhead

The Gm fit is a grid over the two centres and comp, each point a linear least-squares fit of gn, gp, flo, fhi,
then a Levenberg-Marquardt fit of every non-linear parameter (variable projection: the linear ones are solved
at each step). The residual fit is the same with the hand-overs of the residual, started at the Gm's. The
overload fit is a Levenberg-Marquardt fit of the widths, the clips and kshift to VOUTP - VOUTN over a VID sweep at
several VICM, Gm held. The noise fit is a non-negative least-squares fit of the six noise terms to the
input-referred spectra at several VICM, each point weighted by its own level. The TIA fit is a least-squares fit
of f0 and q to the magnitude of the closed-loop response down to about -3 dB. The step fit reads the input
offset along the VICM sweep at the reset step code and at one other: lstep is the least-squares slope of the
offset change against wN, and b that of the offset at the reset code.
Missing, non-finite or garbled inputs raise FitError.
"""

from __future__ import annotations

import math
import numbers
from dataclasses import asdict, dataclass, field

import numpy as np

VEND = 0.1  # the sweep's ends lie 0.1 V inside the rails; the Gm falls are referred to them
RESET_CODE = 8
STEP_RESET = 32
STEP_BITS = 6
VHEAD = 0.1  # output swing: within 0.1 V of either rail
VSOFT = 0.01  # width of the clamp's knee
VBIT = 0.02  # trim pin threshold width
# gm/Id of a pair falls with its current between not at all (weak inversion, 0) and the square law (0.71)
COMP_RANGE = (0.0, 0.71)
WIDTH_RANGE = (0.003, 0.3)
FALL_RANGE = (0.003, 0.5)
GRID_STARTS = 6
# A noise source that the fit finds without white noise is given the white level that puts its flicker corner
# at 1 MHz, far above the band, so that the corner stays finite.
CORNER_MAX = 1e6
TIA_FIT_LEVEL = 0.7  # the TIA response is fitted down to about -3 dB


class FitError(ValueError):
    """A fit was given missing, non-finite or garbled data, or found no parameters."""


# ---- input checks ----

def curve(values, name: str, minimum: int = 8) -> np.ndarray:
    """A one-dimensional sequence of finite reals, at least `minimum` long."""
    if values is None:
        raise FitError(f"{name} is missing")
    if isinstance(values, (str, bytes)):
        raise FitError(f"{name} is not a sequence of numbers: {values!r}")
    try:
        items = list(values)
    except TypeError:
        raise FitError(f"{name} is not a sequence of numbers: {values!r}") from None
    for i, x in enumerate(items):
        if isinstance(x, (bool, np.bool_)) or not isinstance(x, (numbers.Real, np.floating, np.integer)):
            raise FitError(f"{name}[{i}] is not a number: {x!r}")
    out = np.asarray(items, dtype=float)
    if out.ndim != 1:
        raise FitError(f"{name} is not one-dimensional")
    if len(out) < minimum:
        raise FitError(f"{name}: {len(out)} values, at least {minimum} needed")
    if not np.all(np.isfinite(out)):
        raise FitError(f"{name} holds a value that is not finite")
    return out


def _sweep(vicm, name: str = "vicm") -> np.ndarray:
    v = curve(vicm, name)
    if np.any(np.diff(v) <= 0):
        raise FitError(f"{name} must rise strictly")
    return v


def _positive(x, name: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (numbers.Real, np.floating)) or not math.isfinite(x) or x <= 0:
        raise FitError(f"{name} must be a positive number, not {x!r}")
    return float(x)


# ---- the model's equations ----

def logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * np.asarray(x, dtype=float)))


@dataclass
class GmFit:
    """Gm(VICM): hand-overs (V), pair Gm at the base tail (S), compression, end falls (S, V)."""

    vcn: float
    wn: float
    vcp: float
    wp: float
    gn: float
    gp: float
    comp: float
    flo: float
    wlo: float
    fhi: float
    whi: float
    rms_pct: float = 0.0  # of the mean Gm

    def describe(self) -> str:
        return (f"N hand-over {self.vcn:.3f} V / {self.wn * 1e3:.1f} mV, P hand-over {self.vcp:.3f} V /"
                f" {self.wp * 1e3:.1f} mV, gn {self.gn * 1e6:.2f} uS, gp {self.gp * 1e6:.2f} uS, comp"
                f" {self.comp:.3f}, end falls {self.flo * 1e6:.2f} uS / {self.wlo * 1e3:.0f} mV (VSS),"
                f" {self.fhi * 1e6:.2f} uS / {self.whi * 1e3:.0f} mV (VDD)")


def pair_gm(i, comp):
    i = np.asarray(i, dtype=float)
    return i * (1.0 + comp) / (1.0 + comp * i)


def _gm_basis(v, vdd, vcn, wn, vcp, wp, comp, wlo, whi) -> np.ndarray:
    a_n = logistic((v - vcn) / wn)
    a_p = logistic((vcp - v) / wp)
    i_n = a_n * (2.0 - a_p)
    i_p = a_p * (2.0 - a_n)
    return np.column_stack([pair_gm(i_n, comp), pair_gm(i_p, comp),
                            -np.exp((VEND - v) / wlo), -np.exp((v - vdd + VEND) / whi)])


def gm_curve(fit: GmFit, vicm, vdd: float) -> np.ndarray:
    v = curve(vicm, "vicm", minimum=1)
    x = _gm_basis(v, vdd, fit.vcn, fit.wn, fit.vcp, fit.wp, fit.comp, fit.wlo, fit.whi)
    return x @ np.array([fit.gn, fit.gp, fit.flo, fit.fhi])


@dataclass
class ResidualFit:
    """Residual output common-mode current: hand-overs (V) and 6 + 6 coefficients (A, A a code)."""

    rcn: float
    rwn: float
    rcp: float
    rwp: float
    offset: list  # c_k
    per_code: list  # d_k
    rf: float
    vdd: float
    rms_mv: float = 0.0
    worst_mv: float = 0.0

    def code_slope_mv(self) -> float:
        """The trim's residual (mean output CM over the top quarter of the sweep minus the bottom quarter) per
        code, in mV, as the model gives it."""
        v = np.linspace(VEND, self.vdd - VEND, 41)
        quarter = (v[-1] - v[0]) / 4
        lo, hi = v <= v[0] + quarter + 1e-12, v >= v[-1] - quarter - 1e-12
        r = [self.rf * (icm_curve(self, v, c)[hi].mean() - icm_curve(self, v, c)[lo].mean()) for c in (0, 15)]
        return (r[1] - r[0]) / 15 * 1e3


NAMES_RESIDUAL = ("0", "v", "n", "p", "bn", "bp")


def _residual_basis(v, vdd, rcn, rwn, rcp, rwp) -> np.ndarray:
    r_n = logistic((v - rcn) / rwn)
    r_p = logistic((rcp - v) / rwp)
    return np.column_stack([np.ones_like(v), v - vdd / 2, r_n, r_p, r_n * (1 - r_n), r_p * (1 - r_p)])


def icm_curve(fit: ResidualFit, vicm, code: float, vdd: float | None = None) -> np.ndarray:
    """I_cm (A) at each VICM for a code, at supply vdd (default: the supply of the fit)."""
    v = curve(vicm, "vicm", minimum=1)
    x = _residual_basis(v, fit.vdd if vdd is None else vdd, fit.rcn, fit.rwn, fit.rcp, fit.rwp)
    return x @ (np.array(fit.offset) + np.array(fit.per_code) * (code - RESET_CODE))


@dataclass
class OverloadFit:
    """Large-signal transfer: tanh widths at the base tail (V), fold clips and their knee (A), source shift."""

    vsn: float
    vsp: float
    ilimn: float
    ilimp: float
    iknee: float
    kshift: float
    worst_mv: float = 0.0  # of the fit alone, over every sweep


@dataclass
class NoiseFit:
    """Noise of the N pair and the P pair (V/sqrt(Hz) at the gate) and of the rest (A/sqrt(Hz)), each a white
    level and a flicker corner (Hz)."""

    enn: float
    fcn: float
    enp: float
    fcp: float
    inr: float
    fcr: float
    rms_pct: float = 0.0  # of the fit alone, in % of the spectrum's level, over every point

    def describe(self) -> str:
        return (f"N pair {self.enn * 1e9:.1f} nV/rtHz, corner {self.fcn:.0f} Hz; P pair {self.enp * 1e9:.1f}"
                f" nV/rtHz, corner {self.fcp:.0f} Hz; rest {self.inr * 1e12:.3f} pA/rtHz, corner {self.fcr:.0f} Hz")


@dataclass
class TiaFit:
    """Closed-loop response of the TIAs: natural frequency (Hz) and quality factor."""

    f0: float
    q: float
    rms_pct: float = 0.0  # of the fit alone, in % of the low-frequency gain


@dataclass
class ChannelFit:
    vdd: float
    rf: float
    idd: float
    gm: GmFit
    residual: ResidualFit
    overload: OverloadFit
    noise: NoiseFit
    tia: TiaFit
    vos: float = 0.0
    vhead: float = VHEAD
    b: float = 0.0  # offset step between the pairs, V at wN = 1
    lstep_v: float = 0.0  # input offset a step code, V at wN = 1
    step_bit_err: tuple = (0.0,) * STEP_BITS  # weight error of each step bit, LSB first, in codes

    def __post_init__(self):
        self.step_bit_err = bit_errors(self.step_bit_err)

    def as_dict(self) -> dict:
        d = asdict(self)
        d["step_bit_err"] = list(self.step_bit_err)
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "ChannelFit":
        try:
            return cls(vdd=d["vdd"], rf=d["rf"], idd=d["idd"], gm=GmFit(**d["gm"]),
                       residual=ResidualFit(**d["residual"]), overload=OverloadFit(**d["overload"]),
                       noise=NoiseFit(**d["noise"]), tia=TiaFit(**d["tia"]), vos=d["vos"],
                       vhead=d.get("vhead", VHEAD), b=d.get("b", 0.0), lstep_v=d.get("lstep_v", 0.0),
                       step_bit_err=d.get("step_bit_err", (0.0,) * STEP_BITS))
        except (KeyError, TypeError) as e:
            raise FitError(f"not a channel fit: {e}") from None


def bit_errors(values) -> tuple:
    """Six finite bit-weight errors (codes), LSB first, as a tuple."""
    e = curve(values, "step_bit_err", minimum=STEP_BITS)
    if len(e) != STEP_BITS:
        raise FitError(f"step_bit_err holds {len(e)} values, {STEP_BITS} needed")
    return tuple(float(x) for x in e)


def step_codes(step, errors=(0.0,) * STEP_BITS):
    """The step DAC's differential current in codes (zero at code 32) for step codes 0..63, with the bit-weight
    errors (codes, LSB first)."""
    e = bit_errors(errors)
    s = np.asarray(step)
    if s.dtype.kind not in "iu" or np.any(s < 0) or np.any(s >= 2 ** STEP_BITS):
        raise FitError(f"{step!r} is not a step code 0..{2 ** STEP_BITS - 1}")
    out = s - STEP_RESET + 0.0
    for k in range(STEP_BITS):
        out = out + e[k] * ((s >> k & 1) - 0.5)
    return out


def n_share(g: "GmFit", vicm):
    """wN: the N pair's share of the tail current at each VICM, 0 near VSS, 1/2 between the hand-overs, 1 near
    VDD."""
    v = np.asarray(vicm, dtype=float)
    return _pair_currents(g, v, v)[0] / 2


def step_offset(fit: "ChannelFit", vicm, step=STEP_RESET):
    """The offset step and the step trim at each VICM, input-referred (V)."""
    return n_share(fit.gm, vicm) * (fit.b + fit.lstep_v * step_codes(step, fit.step_bit_err))


def _soft(x, width=VSOFT):
    return width * np.logaddexp(0.0, np.asarray(x, dtype=float) / width)


def clamp(v, lo, hi, width=VSOFT):
    """Smooth clamp of v to lo .. hi, with a knee `width` wide."""
    return v - _soft(v - hi, width) + _soft(lo - v, width)


def soft_abs(x):
    """|x| rounded over VSOFT: 2 VSOFT ln cosh(x / (2 VSOFT)), written so that it cannot overflow."""
    a = np.abs(np.asarray(x, dtype=float))
    return a + 2 * VSOFT * (np.log1p(np.exp(-a / VSOFT)) - math.log(2.0))


def _pair_currents(g: GmFit, v_n, v_p):
    a_n = logistic((v_n - g.vcn) / g.wn)
    a_p = logistic((g.vcp - v_p) / g.wp)
    return a_n * (2.0 - a_p), a_p * (2.0 - a_n)


def _fall_scale(fit: "ChannelFit", v, vdd: float):
    """Gm / Gm0 at each VICM: the end falls as a share of the pairs' own transconductance."""
    g = fit.gm
    i_n, i_p = _pair_currents(g, v, v)
    gm0 = g.gn * pair_gm(i_n, g.comp) + g.gp * pair_gm(i_p, g.comp)
    gm = gm0 - g.flo * np.exp((VEND - v) / g.wlo) - g.fhi * np.exp((v - vdd + VEND) / g.whi)
    return gm / gm0, gm, i_n, i_p


def diff_current(fit: "ChannelFit", vicm, vid, vdd: float, step=STEP_RESET):
    """The pairs' differential current Id (A) at each (VICM, VID), as model/quarail.va computes it."""
    v = np.asarray(vicm, dtype=float)
    g, o = fit.gm, fit.overload
    x = np.asarray(vid, dtype=float) + fit.vos + step_offset(fit, v, step)
    shift = o.kshift * soft_abs(x) / 2
    i_n, i_p = _pair_currents(g, v + shift, v - shift)
    vt_n = o.vsn * (1 + g.comp * i_n) / (1 + g.comp)
    vt_p = o.vsp * (1 + g.comp * i_p) / (1 + g.comp)
    cur_n = clamp(g.gn * pair_gm(i_n, g.comp) * vt_n * np.tanh(x / vt_n), -o.ilimn, o.ilimn, o.iknee)
    cur_p = clamp(g.gp * pair_gm(i_p, g.comp) * vt_p * np.tanh(x / vt_p), -o.ilimp, o.ilimp, o.iknee)
    scale = _fall_scale(fit, v, vdd)[0]
    return scale * (cur_n + cur_p)


def outputs(fit: ChannelFit, vicm, vid, code: float, vdd: float, vref: float, step=STEP_RESET):
    """VOUTP and VOUTN of the model at DC at each VICM (V), as model/quarail.va computes them; code is the CM trim
    code, step the step code."""
    v = curve(vicm, "vicm", minimum=1)
    i_d = diff_current(fit, v, vid, vdd, step)
    icm = icm_curve(fit.residual, v, code, vdd)
    p = vref + fit.rf * (i_d / 2 + icm)
    n = vref + fit.rf * (-i_d / 2 + icm)
    lo, hi = fit.vhead, vdd - fit.vhead
    return clamp(p, lo, hi), clamp(n, lo, hi)


def noise_psd(fit: ChannelFit, vicm: float, freq, vdd: float) -> np.ndarray:
    """Input-referred noise (V^2/Hz of VID) at VICM over the frequencies, as model/quarail.va makes it."""
    f = curve(freq, "frequency", minimum=1)
    scale, gm, i_n, i_p = _fall_scale(fit, np.array([float(vicm)]), vdd)
    g, nz = fit.gm, fit.noise
    g_n = scale * g.gn * pair_gm(i_n, g.comp)
    g_p = scale * g.gp * pair_gm(i_p, g.comp)
    s = (g_n ** 2 * nz.enn ** 2 * (1 + nz.fcn / f) + g_p ** 2 * nz.enp ** 2 * (1 + nz.fcp / f)
         + nz.inr ** 2 * (1 + nz.fcr / f))
    return s / gm ** 2


def tia_response(fit: TiaFit, freq) -> np.ndarray:
    """H(j 2 pi f) of the TIA loop, 1 at DC."""
    f = np.asarray(freq, dtype=float)
    u = f / fit.f0
    return 1.0 / (1.0 - u ** 2 + 1j * u / fit.q)


def va_params(fit: ChannelFit) -> dict:
    """The fit as model/quarail.va's parameters."""
    g, r, o, nz = fit.gm, fit.residual, fit.overload, fit.noise
    out = {"vcn": g.vcn, "wn": g.wn, "vcp": g.vcp, "wp": g.wp, "gn": g.gn, "gp": g.gp, "comp": g.comp,
           "flo": g.flo, "wlo": g.wlo, "fhi": g.fhi, "whi": g.whi,
           "vsn": o.vsn, "vsp": o.vsp, "ilimn": o.ilimn, "ilimp": o.ilimp, "iknee": o.iknee, "kshift": o.kshift,
           "vos": fit.vos,
           "enn": nz.enn, "fcn": nz.fcn, "enp": nz.enp, "fcp": nz.fcp, "inr": nz.inr, "fcr": nz.fcr,
           "rcn": r.rcn, "rwn": r.rwn, "rcp": r.rcp, "rwp": r.rwp,
           "rf": fit.rf, "f0": fit.tia.f0, "q": fit.tia.q, "idd": fit.idd, "vhead": fit.vhead,
           "b": fit.b, "lstep": fit.lstep_v}
    for k, e in enumerate(fit.step_bit_err):
        out[f"serr{k}"] = e
    for name, c, d in zip(NAMES_RESIDUAL, r.offset, r.per_code):
        out[f"icm{name}"] = c
        out[f"icm{name}_code"] = d
    return out


# ---- fitting ----

def levenberg_marquardt(residuals, x0, lower, upper, iterations: int = 200, tol: float = 1e-10):
    """Least squares of residuals(x) with box bounds (by clipping), numerical Jacobian. Returns (x, cost)."""
    x = np.clip(np.asarray(x0, dtype=float), lower, upper)
    r = residuals(x)
    cost = float(r @ r)
    lam = 1e-3
    for _ in range(iterations):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            h = 1e-6 * max(abs(x[k]), 1e-3)
            xh = x.copy()
            xh[k] += h
            jac[:, k] = (residuals(xh) - r) / h
        jtj = jac.T @ jac
        grad = jac.T @ r
        improved = False
        while lam < 1e12:
            step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-30), -grad)
            trial = np.clip(x + step, lower, upper)
            rt = residuals(trial)
            ct = float(rt @ rt)
            if np.isfinite(ct) and ct < cost:
                improved = True
                done = cost - ct < tol * max(cost, 1e-300)
                x, r, cost = trial, rt, ct
                lam = max(lam / 10, 1e-12)
                break
            lam *= 10
        if not improved or done:
            break
    return x, cost


def _solve(x, y):
    beta, *_ = np.linalg.lstsq(x, y, rcond=None)
    return beta


def _solve_falls(x, y):
    """Least squares of gn, gp and the two end falls, with neither fall negative: Gm only falls towards a rail,
    as the input devices lose headroom there. The best of the four sets of falls left free is taken."""
    best = None
    for free in ((2, 3), (2,), (3,), ()):
        cols = [0, 1, *free]
        beta = np.zeros(x.shape[1])
        beta[cols] = _solve(x[:, cols], y)
        if any(beta[k] < 0 for k in free):
            continue
        r = x @ beta - y
        cost = float(r @ r)
        if best is None or cost < best[0]:
            best = (cost, beta)
    return best[1]


def fit_gm(vicm, gm, vdd: float) -> GmFit:
    """Fit Gm(VICM) (S) over a VICM sweep (V) at supply vdd."""
    v = _sweep(vicm)
    g = curve(gm, "gm")
    vdd = _positive(vdd, "vdd")
    if len(g) != len(v):
        raise FitError(f"gm has {len(g)} values for {len(v)} VICM steps")
    mean = float(np.mean(g))
    if not mean > 0:
        raise FitError(f"gm has a mean of {mean!r}: no transconductance to fit")
    y = g / mean

    def basis(p):
        vcn, wn, vcp, wp, comp, wlo, whi = p
        return _gm_basis(v, vdd, vcn, wn, vcp, wp, comp, wlo, whi)

    def res(p):
        x = basis(p)
        return x @ _solve_falls(x, y) - y

    # grid: both centres and the compression, widths and falls at typical values; then Levenberg-Marquardt from
    # the best few grid points, since a start in the wrong basin can settle on hand-overs that nearly coincide
    centres = np.linspace(v[0] + 0.1 * (v[-1] - v[0]), v[-1] - 0.1 * (v[-1] - v[0]), 17)
    grid = []
    for comp in (0.0, 0.1, 0.4):
        for vcn in centres:
            for vcp in centres:
                p = np.array([vcn, 0.03, vcp, 0.03, comp, 0.05, 0.05])
                r = res(p)
                grid.append((float(r @ r), tuple(p)))
    grid.sort()
    lower = np.array([v[0] - 0.2, WIDTH_RANGE[0], v[0] - 0.2, WIDTH_RANGE[0], COMP_RANGE[0], FALL_RANGE[0],
                      FALL_RANGE[0]])
    upper = np.array([v[-1] + 0.2, WIDTH_RANGE[1], v[-1] + 0.2, WIDTH_RANGE[1], COMP_RANGE[1], FALL_RANGE[1],
                      FALL_RANGE[1]])
    best = None
    for _, start in grid[:GRID_STARTS]:
        p, cost = levenberg_marquardt(res, start, lower, upper)
        if best is None or cost < best[1]:
            best = (p, cost)
    p, cost = best
    beta = _solve_falls(basis(p), y) * mean
    fit = GmFit(vcn=p[0], wn=p[1], vcp=p[2], wp=p[3], gn=beta[0], gp=beta[1], comp=p[4], flo=beta[2], wlo=p[5],
                fhi=beta[3], whi=p[6], rms_pct=100 * math.sqrt(cost / len(v)))
    if not all(math.isfinite(x) for x in asdict(fit).values()):
        raise FitError("the Gm fit found no finite parameters")
    return fit


def fit_residual(vicm, cm_by_code: dict, rf: float, vdd: float, start: GmFit) -> ResidualFit:
    """Fit the residual output CM current from VICM sweeps of the output CM less VREF (V) at several codes.

    cm_by_code: {code: [CM - VREF at each VICM]}, at least two codes. rf: the TIA's feedback resistance."""
    v = _sweep(vicm)
    rf = _positive(rf, "rf")
    vdd = _positive(vdd, "vdd")
    if not isinstance(cm_by_code, dict) or len(cm_by_code) < 2:
        raise FitError("the residual needs output CM sweeps at two codes at least")
    codes, ys = [], []
    for code, cm in cm_by_code.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
            raise FitError(f"{code!r} is not a trim code 0..15")
        y = curve(cm, f"cm at code {code}")
        if len(y) != len(v):
            raise FitError(f"cm at code {code} has {len(y)} values for {len(v)} VICM steps")
        codes.append(int(code))
        ys.append(y / rf)
    y_all = np.concatenate(ys)

    def design(p):
        b = _residual_basis(v, vdd, *p)
        return np.vstack([np.hstack([b, b * (c - RESET_CODE)]) for c in codes])

    def res(p):
        x = design(p)
        return (x @ _solve(x, y_all) - y_all) * 1e6  # uA: scaled for the Jacobian

    lower = np.array([v[0] - 0.2, WIDTH_RANGE[0], v[0] - 0.2, WIDTH_RANGE[0]])
    upper = np.array([v[-1] + 0.2, WIDTH_RANGE[1], v[-1] + 0.2, WIDTH_RANGE[1]])
    p, _ = levenberg_marquardt(res, [start.vcn, start.wn, start.vcp, start.wp], lower, upper)
    beta = _solve(design(p), y_all)
    err_mv = (design(p) @ beta - y_all) * rf * 1e3
    fit = ResidualFit(rcn=p[0], rwn=p[1], rcp=p[2], rwp=p[3], offset=list(beta[:6]), per_code=list(beta[6:]),
                      rf=rf, vdd=vdd, rms_mv=float(np.sqrt(np.mean(err_mv ** 2))),
                      worst_mv=float(np.max(np.abs(err_mv))))
    if not np.all(np.isfinite(beta)):
        raise FitError("the residual fit found no finite parameters")
    return fit


@dataclass
class StepFit:
    """The offset step and the step trim from the input offset along a VICM sweep at two step codes."""

    b: float  # offset step between the pairs at the reset step code, V at wN = 1
    offset: float  # offset at wN = 0, V
    lstep_v: float  # input offset a step code, V at wN = 1
    code: int  # the step code read beside the reset code
    linearity_pct: float  # largest departure of the offset a code from lstep wN, in % of lstep


def fit_step(vicm, vod_by_step: dict, gm, rf: float, g: GmFit) -> StepFit:
    """Fit b and lstep from VOUTP - VOUTN (V) along a VICM sweep at VID = 0, {step code: [VOD at each VICM]} at the
    reset step code and one other, with the transistors' Gm (S) at the same VICM, the transimpedance rf and the
    Gm fit's hand-overs (for wN)."""
    v = _sweep(vicm)
    rf = _positive(rf, "rf")
    gm = curve(gm, "gm")
    if len(gm) != len(v):
        raise FitError(f"gm has {len(gm)} values for {len(v)} VICM steps")
    if np.any(gm <= 0):
        raise FitError("gm must be positive at every VICM")
    if not isinstance(vod_by_step, dict) or len(vod_by_step) != 2 or STEP_RESET not in vod_by_step:
        raise FitError(f"the step fit needs VOD sweeps at step code {STEP_RESET} and at one other")
    code = next(c for c in vod_by_step if c != STEP_RESET)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 2 ** STEP_BITS:
        raise FitError(f"{code!r} is not a step code 0..{2 ** STEP_BITS - 1}")
    sweeps = {}
    for c, vod in vod_by_step.items():
        y = curve(vod, f"VOD at step code {c}")
        if len(y) != len(v):
            raise FitError(f"VOD at step code {c} has {len(y)} values for {len(v)} VICM steps")
        sweeps[c] = y / (rf * gm)
    share = n_share(g, v)
    if share.max() < 0.9 or share.min() > 0.1:
        raise FitError("the sweep does not reach from the P pair alone to the N pair alone")

    a, b = _solve(np.column_stack([np.ones_like(v), share]), sweeps[STEP_RESET])
    per_code = (sweeps[code] - sweeps[STEP_RESET]) / (code - STEP_RESET)
    lstep = float(share @ per_code / (share @ share))
    if not abs(lstep) > 0:
        raise FitError(f"step code {code} does not move the input offset")
    linearity = float(np.max(np.abs(per_code - lstep * share)) / abs(lstep) * 100)
    return StepFit(b=float(b), offset=float(a), lstep_v=lstep, code=int(code), linearity_pct=linearity)


def _nonnegative(x, y):
    """Least squares of x b = y with b >= 0: the best of every set of columns left free whose solution is
    non-negative (few columns only). Columns are scaled to unit length for the solve."""
    norm = np.linalg.norm(x, axis=0)
    norm[norm == 0] = 1.0
    xs = x / norm
    best = None
    for mask in range(1, 2 ** x.shape[1]):
        cols = [k for k in range(x.shape[1]) if mask >> k & 1]
        beta = np.zeros(x.shape[1])
        beta[cols] = _solve(xs[:, cols], y)
        if np.any(beta < 0):
            continue
        r = xs @ beta - y
        cost = float(r @ r)
        if best is None or cost < best[0]:
            best = (cost, beta)
    if best is None:
        raise FitError("no non-negative solution")
    return best[1] / norm


def input_offset(vod_pos: float, vod_neg: float, vid_pos: float, vid_neg: float) -> float:
    """Input offset (V) from VOUTP - VOUTN at two small inputs: the output at VID = 0 over the gain between
    them. Its sign is that of VOUTP - VOUTN at VID = 0, as the trim bench's."""
    values = {"vod_pos": vod_pos, "vod_neg": vod_neg, "vid_pos": vid_pos, "vid_neg": vid_neg}
    for name, x in values.items():
        if isinstance(x, bool) or not isinstance(x, (numbers.Real, np.floating)) or not math.isfinite(x):
            raise FitError(f"{name} must be a finite number, not {x!r}")
    if not vid_pos > vid_neg:
        raise FitError("vid_pos must lie above vid_neg")
    gain = (vod_pos - vod_neg) / (vid_pos - vid_neg)
    if not gain > 0:
        raise FitError(f"the gain between the two inputs is {gain!r}, not positive")
    vod0 = vod_neg + gain * (0.0 - vid_neg)
    return float(vod0 / gain)


def _overload_sweeps(sweeps) -> list:
    if not isinstance(sweeps, (list, tuple)) or not sweeps:
        raise FitError("the overload fit needs VID sweeps at one VICM at least")
    out = []
    for k, item in enumerate(sweeps):
        try:
            vicm, vid, vod = item
        except (TypeError, ValueError):
            raise FitError(f"sweep {k} is not (vicm, vid, vod)") from None
        if isinstance(vicm, bool) or not isinstance(vicm, (numbers.Real, np.floating)) or not math.isfinite(vicm):
            raise FitError(f"sweep {k}: vicm must be a finite number, not {vicm!r}")
        x = curve(vid, f"sweep {k} vid")
        y = curve(vod, f"sweep {k} vod")
        if len(x) != len(y):
            raise FitError(f"sweep {k}: {len(y)} outputs for {len(x)} inputs")
        out.append((float(vicm), x, y))
    return out


def fit_overload(sweeps, fit: ChannelFit, vref: float) -> OverloadFit:
    """Fit the large-signal transfer to sweeps [(VICM, VID array, VOUTP - VOUTN array)], at the reset code.

    fit: the channel's fit so far (Gm, residual, Rf, offset); its overload part is replaced here."""
    data = _overload_sweeps(sweeps)
    vref = float(vref)
    target = np.concatenate([y for _, _, y in data])
    swing = float(np.max(target) - np.min(target))
    if not swing > 0:
        raise FitError("VOUTP - VOUTN does not move over the sweeps")
    scale = np.array([0.1, 0.1, 1e-6, 1e-6, 1e-7, 1.0])

    def model(p):
        trial = ChannelFit(**{**fit.__dict__, "overload": OverloadFit(*(p * scale))})
        out = []
        for vicm, vid, _ in data:
            vp, vn = outputs(trial, np.full(len(vid), vicm), vid, RESET_CODE, fit.vdd, vref)
            out.append(vp - vn)
        return np.concatenate(out)

    def res(p):
        return (model(p) - target) / swing * 100  # % of the swing

    top = swing / 2 / fit.rf  # the largest differential current seen
    lower = np.array([0.005, 0.005, 0.1 * top, 0.1 * top, 1e-3 * top, 0.0]) / scale
    upper = np.array([0.5, 0.5, 10 * top, 10 * top, 0.5 * top, 2.0]) / scale
    best = None
    for kshift in (0.5, 1.0):
        start = np.array([0.07, 0.07, 0.75 * top, 0.75 * top, 0.02 * top, kshift]) / scale
        p, cost = levenberg_marquardt(res, start, lower, upper)
        if best is None or cost < best[1]:
            best = (p, cost)
    p = best[0]
    worst = float(np.max(np.abs(model(p) - target))) * 1e3
    result = OverloadFit(*(p * scale), worst_mv=worst)
    if not all(math.isfinite(x) for x in asdict(result).values()):
        raise FitError("the overload fit found no finite parameters")
    return result


def fit_noise(freq, spectra: dict, fit: ChannelFit) -> NoiseFit:
    """Fit the noise terms to input-referred spectra (V^2/Hz of VID) {VICM: [one value a frequency]}, at three
    VICM at least, so that the N pair, the P pair and the rest are told apart."""
    f = curve(freq, "frequency", minimum=4)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("the frequencies must be positive and rise strictly")
    if not isinstance(spectra, dict) or len(spectra) < 3:
        raise FitError("the noise fit needs spectra at three VICM at least")
    rows, target = [], []
    for vicm, psd in spectra.items():
        if isinstance(vicm, bool) or not isinstance(vicm, (numbers.Real, np.floating)) or not math.isfinite(vicm):
            raise FitError(f"{vicm!r} is not a VICM")
        y = curve(psd, f"spectrum at VICM {vicm}", minimum=4)
        if len(y) != len(f):
            raise FitError(f"spectrum at VICM {vicm}: {len(y)} values for {len(f)} frequencies")
        if np.any(y <= 0):
            raise FitError(f"spectrum at VICM {vicm} holds a value that is not positive")
        scale, gm, i_n, i_p = _fall_scale(fit, np.array([float(vicm)]), fit.vdd)
        w_n = float((scale * fit.gm.gn * pair_gm(i_n, fit.gm.comp) / gm)[0] ** 2)
        w_p = float((scale * fit.gm.gp * pair_gm(i_p, fit.gm.comp) / gm)[0] ** 2)
        w_r = float(1.0 / gm[0] ** 2)
        x = np.column_stack([np.full_like(f, w_n), w_n / f, np.full_like(f, w_p), w_p / f,
                             np.full_like(f, w_r), w_r / f])
        rows.append(x / y[:, None])
        target.append(np.ones_like(y))
    x, y = np.vstack(rows), np.concatenate(target)
    beta = _nonnegative(x, y)
    rms = float(np.sqrt(np.mean((x @ beta - y) ** 2))) * 100
    levels, corners = [], []
    for k in range(3):
        a, b = beta[2 * k], beta[2 * k + 1]
        a = max(a, b / CORNER_MAX)
        levels.append(math.sqrt(a))
        corners.append(b / a if a > 0 else 0.0)
    if not (levels[0] > 0 or levels[1] > 0 or levels[2] > 0):
        raise FitError("the noise fit found no noise")
    result = NoiseFit(enn=levels[0], fcn=corners[0], enp=levels[1], fcp=corners[1], inr=levels[2],
                      fcr=corners[2], rms_pct=rms)
    if not all(math.isfinite(v) for v in asdict(result).values()):
        raise FitError("the noise fit found no finite parameters")
    return result


def fit_tia(freq, magnitude) -> TiaFit:
    """Fit f0 and q to the magnitude of the closed-loop response (any gain) over the frequencies, from the first
    point (taken as DC) down to TIA_FIT_LEVEL of it. The loop is minimum-phase, so its magnitude sets it."""
    f = curve(freq, "frequency", minimum=4)
    m = curve(magnitude, "magnitude", minimum=4)
    if len(m) != len(f):
        raise FitError(f"{len(m)} magnitudes for {len(f)} frequencies")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FitError("the frequencies must be positive and rise strictly")
    if np.any(m <= 0):
        raise FitError("the magnitude must be positive at every frequency")
    m = m / m[0]
    low = np.nonzero(m < TIA_FIT_LEVEL)[0]
    if len(low) == 0:
        raise FitError(f"the response never falls to {TIA_FIT_LEVEL} of its low-frequency value")
    n = int(low[0]) + 1
    if n < 4:
        raise FitError("the response falls before the fit has four points")
    f, m = f[:n], m[:n]

    def res(p):
        return (np.abs(tia_response(TiaFit(10 ** p[0], p[1]), f)) - m) * 100

    best = None
    for q in (0.5, 1.0, 2.0):
        p, cost = levenberg_marquardt(res, [math.log10(f[-1] / 2), q], [math.log10(f[0]), 0.1],
                                      [math.log10(f[-1]) + 2, 20.0])
        if best is None or cost < best[1]:
            best = (p, cost)
    p, cost = best
    return TiaFit(f0=float(10 ** p[0]), q=float(p[1]), rms_pct=math.sqrt(cost / n))

# ---- figures ----

def gm_spread_pct(gm) -> float:
    g = curve(gm, "gm", minimum=2)
    mean = float(np.mean(g))
    if not mean > 0:
        raise FitError(f"gm has a mean of {mean!r}")
    return float(np.max(np.abs(g - mean)) / mean * 100)


def gm_error_pct(model, transistors) -> float:
    """Largest |Gm_model - Gm_transistors| over the sweep, in % of the transistors' mean Gm."""
    m = curve(model, "model gm", minimum=2)
    t = curve(transistors, "transistor gm", minimum=2)
    if len(m) != len(t):
        raise FitError(f"the model gives {len(m)} points, the transistors {len(t)}")
    mean = float(np.mean(t))
    if not mean > 0:
        raise FitError(f"the transistors' gm has a mean of {mean!r}")
    return float(np.max(np.abs(m - t)) / mean * 100)


def corner_3db(freq, magnitude) -> float:
    """The first frequency at which |H| falls below 1/sqrt(2) of its first value, interpolated in log f."""
    f = curve(freq, "frequency", minimum=2)
    m = curve(magnitude, "magnitude", minimum=2)
    if len(f) != len(m) or np.any(f <= 0) or not m[0] > 0:
        raise FitError("the response needs one positive magnitude a positive frequency")
    m = m / m[0]
    level = 1 / math.sqrt(2)
    below = np.nonzero(m < level)[0]
    if len(below) == 0:
        raise FitError("the response never falls by 3 dB")
    k = int(below[0])
    w = (m[k - 1] - level) / (m[k - 1] - m[k])
    return float(f[k - 1] * (f[k] / f[k - 1]) ** w)


def overload_error_pct(model, transistors) -> float:
    """Largest |VOD_model - VOD_transistors| over every point of the overload sweeps, in % of the
    transistors' output swing (their largest VOUTP - VOUTN less their smallest)."""
    m = curve(model, "model vod", minimum=2)
    t = curve(transistors, "transistor vod", minimum=2)
    if len(m) != len(t):
        raise FitError(f"the model gives {len(m)} points, the transistors {len(t)}")
    swing = float(np.max(t) - np.min(t))
    if not swing > 0:
        raise FitError("the transistors' VOUTP - VOUTN does not move")
    return float(np.max(np.abs(m - t)) / swing * 100)


def integrated_noise(freq, psd, lo: float, hi: float) -> float:
    """RMS (V) of a spectrum (V^2/Hz) from lo to hi, taken as a power law between neighbouring points, as
    ngspice integrates .noise. lo and hi must lie within the frequencies."""
    f = curve(freq, "frequency", minimum=2)
    s = curve(psd, "spectrum", minimum=2)
    if len(f) != len(s):
        raise FitError(f"{len(s)} spectrum values for {len(f)} frequencies")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise FitError("frequencies and spectrum must be positive, the frequencies rising")
    if not f[0] <= lo < hi <= f[-1] * (1 + 1e-9):
        raise FitError(f"the band {lo} to {hi} Hz does not lie within {f[0]} to {f[-1]} Hz")
    total = 0.0
    for k in range(len(f) - 1):
        a, b = max(lo, f[k]), min(hi, f[k + 1])
        if b <= a:
            continue
        alpha = math.log(s[k + 1] / s[k]) / math.log(f[k + 1] / f[k])
        if abs(alpha + 1) < 1e-9:
            total += s[k] * f[k] * math.log(b / a)
        else:
            total += s[k] * f[k] ** -alpha * (b ** (alpha + 1) - a ** (alpha + 1)) / (alpha + 1)
    return math.sqrt(total)


def noise_error_pct(model: float, transistors: float) -> float:
    """|model - transistors| of the integrated noise, in % of the transistors'."""
    for name, x in (("model", model), ("transistors", transistors)):
        if isinstance(x, bool) or not isinstance(x, (numbers.Real, np.floating)) or not math.isfinite(x):
            raise FitError(f"{name}: {x!r} is not a finite number")
    if not transistors > 0:
        raise FitError(f"the transistors' noise is {transistors!r}, not positive")
    return float(abs(model - transistors) / transistors * 100)


def worst(values: dict) -> tuple:
    """(key, value) of the largest value; every value must be a finite number."""
    if not isinstance(values, dict) or not values:
        raise FitError("no values to pick the worst of")
    for k, x in values.items():
        if isinstance(x, bool) or not isinstance(x, (numbers.Real, np.floating)) or not math.isfinite(x):
            raise FitError(f"{k}: {x!r} is not a finite number")
    key = max(values, key=lambda k: values[k])
    return key, float(values[key])
