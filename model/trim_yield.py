#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# trim_yield.py  Monte Carlo of the production trim on the model
# ----------------------------------------------------------------------------------------------------------------
"""Trim yield on the channel model: parts drawn around each process corner's fit, trimmed by quarail.trim's
production (sparse) and exhaustive searches, then by the production step trim."""

from __future__ import annotations

import argparse
import copy
import json
import os
import sys
from collections import Counter
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from quarail import measure, model_fit, trim  # noqa: E402

PROCESSES = ("tt", "ss", "ff")
POINTS = {"trim": (1.2, 27), "low_cold": (1.14, 0), "low_hot": (1.14, 70), "high_cold": (1.32, 0),
          "high_hot": (1.32, 70)}
CHANNELS = ("0", "1")
LIMIT_MV = 60.0
SIGMA_OFFSET_MV = 5.0
SIGMA_SLOPE = 0.016
TRANSISTOR_TRIM = {"tt": "code 9, 13.4 mV at typical", "ss": "code 8, 18.0 mV at slow_cold",
                   "ff": "code 10, 20.0 mV at fast_hot"}
TRANSISTOR_RUN = "the CI sign-off run on commit e50374f"

# Offset step between the pairs and its trim. lstep is each fit's own (ChannelFit.lstep_v, from the model
# bench at that corner); a fit without it falls back on the DAC's design: 2 x 1.2 nA a code at I_N = 4 uA over
# Gm of 55.6 uS, input-referred at wN = 1 and 27 C, and PTAT as n UT is. Its sign is the circuit's: current
# steered into FBP at a higher code lowers VOUTP - VOUTN.
SIGMA_STEP_V  = 0.27e-3   # the kit's threshold mismatch: N pair 0.25 mV, P pair 0.10 mV, in quadrature
LSTEP_V       = -43e-6
T_TRIM_K      = 300.15
SIGMA_UNIT    = 0.03      # a DAC unit's current, relative; bit k (2^k units) draws sqrt(2^k) of it, in codes
SIGMA_RF      = 0.0035    # dRf/Rf of a channel's two feedback resistors (qr_rf)
HAND_PP_UV    = 120.0
HAND_CMRR_DB  = 66.0
HAND_MARGIN   = 0.3
HAND_STEP_V   = 0.01


def load_fits(fits_dir: str, processes) -> dict:
    """{(process, point): {channel: ChannelFit}} from each corner's model_fit.json."""
    fits = {}
    for process in processes:
        for point, (vdd, temp) in POINTS.items():
            path = os.path.join(fits_dir, f"{process}_{point}", "model_fit.json")
            if not os.path.exists(path):
                raise SystemExit(f"trim_yield: {path} is missing: run the model bench at every corner of"
                                 " model/trim_yield.toml first")
            with open(path, encoding="utf-8") as f:
                record = json.load(f)
            if abs(record.get("vdd", 0) - vdd) > 1e-6 or abs(record.get("temp", -99) - temp) > 1e-6:
                raise SystemExit(f"trim_yield: {path} holds {record.get('vdd')} V, {record.get('temp')} C,"
                                 f" expected {vdd} V, {temp} C")
            fits[(process, point)] = {ch: model_fit.ChannelFit.from_dict(record["channels"][ch]) for ch in CHANNELS}
    return fits


def with_mismatch(fit: model_fit.ChannelFit, offset_a: float, slope: float) -> model_fit.ChannelFit:
    """The fit with the residual's offset moved by offset_a (A, half on each hand-over step: +N, -P) and every
    code coefficient scaled by 1 + slope."""
    part = copy.deepcopy(fit)
    offset = list(part.residual.offset)
    offset[2] += offset_a / 2
    offset[3] -= offset_a / 2
    part.residual.offset = offset
    part.residual.per_code = [x * (1 + slope) for x in part.residual.per_code]
    return part


def shift_mv(fit: model_fit.ChannelFit, code: int, vdd: float) -> float:
    vicm = trim.vicm_steps(vdd)
    p, n = model_fit.outputs(fit, vicm, 0.0, code, fit.vdd, vdd / 2)
    return measure.cm_shift(list(p), list(n)) * 1e3


@dataclass
class StepDraw:
    """One channel's draws for the step: the step b (V at wN = 1), the DAC's bit errors (codes, LSB first) and
    the feedback resistors' mismatch (dRf/Rf)."""

    b:      float = 0.0
    errors: tuple = (0.0,) * 6
    rf:     float = 0.0


def n_share(fit: model_fit.ChannelFit, vicm) -> np.ndarray:
    """wN, the N pair's share of the tail current: i_N / 2 of quarail.model_fit's hand-overs (vcn, wn, vcp, wp)."""
    v = np.asarray(vicm, dtype=float)
    g = fit.gm
    a_n = model_fit.logistic((v - g.vcn) / g.wn)
    a_p = model_fit.logistic((g.vcp - v) / g.wp)
    return a_n * (2.0 - a_p) / 2.0


def dac_codes(step: int, errors) -> float:
    """The DAC's differential current in codes, zero at code 32 without errors: every unit is steered to one
    side, so a bit's error shows half its size at either setting."""
    return sum((2 ** k + e) * ((step >> k & 1) - 0.5) for k, e in enumerate(errors)) - 0.5


def lstep(fit: model_fit.ChannelFit, temp: float) -> float:
    fitted = getattr(fit, "lstep_v", 0.0)
    return fitted if fitted != 0 else LSTEP_V * (temp + 273.15) / T_TRIM_K


def step_outputs(fit, draw: StepDraw, vicm, code: int, step: int, vdd: float, temp: float, vid=0.0):
    """VOUTP and VOUTN with the step and its trim added to the input, wN (b + lstep n), and the feedback
    resistors' mismatch on the outputs."""
    v = np.asarray(vicm, dtype=float)
    x = vid + n_share(fit, v) * (draw.b + lstep(fit, temp) * dac_codes(step, draw.errors))
    vref = vdd / 2
    p, n = model_fit.outputs(fit, v, x, code, fit.vdd, vref)
    return vref + (p - vref) * (1 + draw.rf / 2), vref + (n - vref) * (1 - draw.rf / 2)


def handover(fit, draw: StepDraw, code: int, step: int, vdd: float, temp: float) -> tuple[float, float]:
    """(peak-to-peak in uV, CMRR in dB) over VICM 0.3 V to VDD - 0.3 V in 10 mV steps, over the lower of the
    gains at the span's ends, as the trim bench reads them."""
    n = round((vdd - 2 * HAND_MARGIN) / HAND_STEP_V)
    v = [HAND_MARGIN + (vdd - 2 * HAND_MARGIN) * i / n for i in range(n + 1)]
    p, m = step_outputs(fit, draw, v, code, step, vdd, temp)
    vod = list(p - m)
    ends = [v[0], v[-1]]
    up = step_outputs(fit, draw, ends, code, step, vdd, temp, vid=1e-4)
    down = step_outputs(fit, draw, ends, code, step, vdd, temp, vid=-1e-4)
    gain = min(abs((up[0] - up[1] - down[0] + down[1]) / 2e-4))
    span = (v[0], v[-1])
    return (measure.handover_pp(v, vod, gain, *span) * 1e6, measure.handover_cmrr(v, vod, gain, *span).db)


@dataclass
class Hand:
    """One channel's step trim and its hand-over figures at the five points."""

    code:     int | None
    reason:   str = ""
    pp_uv:    dict = field(default_factory=dict)       # point -> peak-to-peak, uV
    cmrr_db:  dict = field(default_factory=dict)       # point -> hand-over CMRR, dB
    readings: int = 0
    untrimmed_uv: float = 0.0                          # the step's peak-to-peak at the trim point, step code 32


@dataclass
class Outcome:
    """One channel trimmed by one procedure: its code, or the reason it failed, and the shifts at that code."""

    code:     int | None
    reason:   str = ""
    worst:    float = 0.0                              # over the five points, mV
    shifts:   dict = field(default_factory=dict)       # point -> shift, mV
    readings: int = 0
    hand:     Hand | None = None                       # the step trim after the production CM trim


def trim_channel(fits: dict, process: str, channel: str, offset_mv: float, slope: float,
                 draw: StepDraw | None = None) -> dict:
    """{search: Outcome} for the production (sparse) and the exhaustive procedure on one drawn channel; the
    production CM code is followed by the step trim."""
    draw = draw or StepDraw()
    trim_fit = fits[(process, "trim")][channel]
    offset_a = offset_mv * 1e-3 / trim_fit.rf  # the residual spans both steps: half the offset a step, twice
    parts = {point: with_mismatch(fits[(process, point)][channel], offset_a, slope) for point in POINTS}
    at_trim = (trim.TRIM_VDD, trim.TRIM_TEMP_C)

    def reader(plan, code=None):
        def read(value):
            cm, step = (value, trim.STEP_RESET_CODE) if code is None else (code, value)
            p, n = step_outputs(parts["trim"], draw, plan, cm, step, *at_trim)
            return list(zip(plan, p, n))
        return read

    out = {}
    for search, plan in (("sparse", list(trim.SPARSE_VICM)), ("exhaustive", trim.vicm_steps(trim.TRIM_VDD))):
        try:
            result = trim.trim_part(reader(plan), search=search, vicm=plan, vref=trim.TRIM_VDD / 2)
        except trim.PartFailed as e:
            out[search] = Outcome(None, type(e).__name__)
            continue
        shifts = {point: shift_mv(parts[point], result.code, POINTS[point][0]) for point in POINTS}
        out[search] = Outcome(result.code, "", max(shifts.values()), shifts, result.readings)
        if search == "sparse":
            out[search].hand = trim_handover(parts, draw, result, reader(list(trim.STEP_VICM), result.code))
    return out


def trim_handover(parts: dict, draw: StepDraw, cm: trim.TrimResult, reader) -> Hand:
    """The production step trim at the CM code picked, and the hand-over figures at its code at every point."""
    try:
        step = trim.trim_step(reader, trim.reset_readings(cm), vref=trim.TRIM_VDD / 2)
    except trim.PartFailed as e:
        return Hand(None, type(e).__name__)
    hand = Hand(step.code, readings=step.readings)
    for point, (vdd, temp) in POINTS.items():
        hand.pp_uv[point], hand.cmrr_db[point] = handover(parts[point], draw, cm.code, step.code, vdd, temp)
    hand.untrimmed_uv = handover(parts["trim"], draw, cm.code, trim.STEP_RESET_CODE, *POINTS["trim"])[0]
    return hand


@dataclass
class Tally:
    """One procedure over the parts of one process."""

    held:     int = 0
    worst:    list = field(default_factory=list)       # each part that trimmed: its worst shift
    codes:    Counter = field(default_factory=Counter)
    reasons:  Counter = field(default_factory=Counter)
    at_trim:  list = field(default_factory=list)       # each channel: shift at the trim point
    readings: list = field(default_factory=list)       # each channel

    def add_part(self, outcomes: list) -> bool:
        ok = True
        for o in outcomes:
            if o.code is None:
                self.reasons[o.reason] += 1
                ok = False
                continue
            self.codes[o.code] += 1
            self.at_trim.append(o.shifts["trim"])
            self.readings.append(o.readings)
        if not ok:
            return False
        worst = max(o.worst for o in outcomes)
        self.worst.append(worst)
        held = worst <= LIMIT_MV
        self.held += held
        return held


@dataclass
class HandTally:
    """The step trim and its hand-over figures over the parts of one process."""

    held:     int = 0
    both:     int = 0                                  # parts that hold the CM shift too
    pp:       list = field(default_factory=list)       # each part: its worst peak-to-peak, uV
    cmrr:     list = field(default_factory=list)       # each part: its worst hand-over CMRR, dB
    worst_at: Counter = field(default_factory=Counter)  # the point of each part's lowest CMRR
    reasons:  Counter = field(default_factory=Counter)
    codes:    list = field(default_factory=list)       # each channel
    readings: list = field(default_factory=list)
    untrimmed: list = field(default_factory=list)      # each channel, uV at the trim point

    def add_part(self, hands: list, cm_held: bool) -> None:
        if any(h is None or h.code is None for h in hands):
            for h in hands:
                self.reasons[h.reason if h is not None else "the CM trim failed the part"] += 1
            return
        for h in hands:
            self.codes.append(h.code)
            self.readings.append(h.readings)
            self.untrimmed.append(h.untrimmed_uv)
        pp = max(max(h.pp_uv.values()) for h in hands)
        low = min((c, point) for h in hands for point, c in h.cmrr_db.items())
        self.pp.append(pp)
        self.cmrr.append(low[0])
        self.worst_at[low[1]] += 1
        held = pp <= HAND_PP_UV and low[0] >= HAND_CMRR_DB
        self.held += held
        self.both += held and cm_held


def _stats(values) -> tuple:
    w = np.array(values) if len(values) else np.array([np.nan])
    return np.median(w), np.percentile(w, 99), np.max(w)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("fits", help="folder holding PROCESS_POINT/model_fit.json (signoff sim --out .../spec/model)")
    parser.add_argument("--parts", type=int, default=1000, help="parts a process (two channels each)")
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--out", default=os.path.join(ROOT, "runs", "trim_yield.md"))
    parser.add_argument("--processes", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    parser.add_argument("--command", default="make trim-yield", help="the command to record in the result")
    args = parser.parse_args()
    processes = [p for p in PROCESSES if p in args.processes]
    fits = load_fits(args.fits, processes)

    # parts
    tallies, agreement, nominal, hands = {}, {}, [], {}
    for process in processes:
        k = PROCESSES.index(process)
        nominal.append((process, trim_channel(fits, process, "0", 0.0, 0.0)))
        rng = np.random.default_rng([args.seed, k])
        rng_step = np.random.default_rng([args.seed, k, 1])  # its own stream, so the CM draws stay as they were
        tally = {"sparse": Tally(), "exhaustive": Tally()}
        hands[process] = HandTally()
        same, differ, extra, lost, gained = 0, Counter(), [], 0, 0
        for _ in range(args.parts):
            channels = []
            for channel in CHANNELS:
                draw = StepDraw(rng_step.normal(0, SIGMA_STEP_V),
                                tuple(rng_step.normal(0, SIGMA_UNIT * 2 ** (b / 2)) for b in range(6)),
                                rng_step.normal(0, SIGMA_RF))
                channels.append(trim_channel(fits, process, channel, rng.normal(0, SIGMA_OFFSET_MV),
                                             rng.normal(0, SIGMA_SLOPE), draw))
            held = {search: tally[search].add_part([c[search] for c in channels]) for search in tally}
            hands[process].add_part([c["sparse"].hand for c in channels], held["sparse"])
            lost += held["exhaustive"] and not held["sparse"]
            gained += held["sparse"] and not held["exhaustive"]
            for c in channels:
                a, b = c["sparse"], c["exhaustive"]
                if a.code == b.code:
                    same += 1
                elif a.code is None or b.code is None:
                    differ["one procedure fails the channel"] += 1
                else:
                    differ[f"{abs(a.code - b.code)} code" + ("s" if abs(a.code - b.code) > 1 else "")] += 1
                    extra.append(a.shifts["trim"] - b.shifts["trim"])
        tallies[process] = tally
        agreement[process] = (same, differ, extra, lost, gained)

    # record
    total = len(processes) * args.parts
    held = sum(tallies[p]["sparse"].held for p in processes)
    held_every = sum(tallies[p]["exhaustive"].held for p in processes)
    channels = 2 * total
    same = sum(agreement[p][0] for p in processes)
    verdict = "PASS" if held == total else "FAIL"
    missing = [p for p in PROCESSES if p not in processes]
    if missing:
        verdict += f" on {', '.join(processes)} only, {', '.join(missing)} not run"
    sections = iter(range(1, 20))
    n_yield, n_hand, n_agree, n_codes, n_nominal = (next(sections) for _ in range(5))
    hand_held = sum(hands[p].held for p in processes)
    hand_both = sum(hands[p].both for p in processes)
    hand_verdict = "PASS" if hand_held == total else "FAIL"
    n_missing = next(sections) if missing else None
    n_limits = next(sections)
    lines = [
        "# Trim yield on the channel model",
        "",
        f"Result: **{verdict}**: {held} of {total} parts ({100 * held / total:.2f} %) keep the output common-mode"
        f" shift within {LIMIT_MV:g} mV over 1.14 to 1.32 V and 0 to 70 C after the production trim"
        + (f", for the {' and '.join(processes)} processes. The {' and '.join(missing)} process was not run:"
           f" its model fits were not made (section {n_missing})." if missing else ", at every process.")
        + f" The production procedure (the sparse search) picked the exhaustive search's code on {same} of"
        f" {channels} channels ({100 * same / channels:.2f} %), and the exhaustive search's codes keep"
        f" {held_every} parts.",
        "",
        f"Hand-over after the step trim: **{hand_verdict}**: {hand_held} of {total} parts"
        f" ({100 * hand_held / total:.2f} %) keep the peak-to-peak of (VOUTP - VOUTN) / G within {HAND_PP_UV:g} uV"
        f" and the hand-over CMRR at or above {HAND_CMRR_DB:g} dB over VICM {HAND_MARGIN:g} V to VDD -"
        f" {HAND_MARGIN:g} V at all five points; {hand_both} parts hold these and the CM shift together"
        f" (section {n_hand}).",
        "",
        f"Made by `{args.command}`; {args.parts} parts a process, seed {args.seed}.",
        "The model's equations were evaluated in Python (quarail.model_fit.outputs, equal to the compiled",
        "model/quarail.va in tests/test_model_fit.py) with the fits that the model bench made at each corner of",
        "model/trim_yield.toml (every leaf extracted). Each part has two channels with",
        f"their own draws: residual offset sigma {SIGMA_OFFSET_MV:g} mV, residual slope a code sigma"
        f" {100 * SIGMA_SLOPE:g} %, from the trim bench's 60 mismatch samples in the sign-off run of the time the"
        " study was written (commit f168885). Each channel is"
        f" trimmed twice: by the production procedure ({len(trim.SPARSE_VICM)} VICM steps, codes"
        f" {' and '.join(str(c) for c in trim.SPARSE_CODES)} and the predicted best) and by the exhaustive"
        " search (every code on 41 steps).",
        "",
        "The step between the pairs is added to each channel's input as wN (b + lstep n), with wN the N pair's"
        " share of the tail from the fit's hand-overs (vcn, wn, vcp, wp), b a draw of sigma"
        f" {SIGMA_STEP_V * 1e3:.2f} mV (the kit's threshold mismatch on the N and P pairs), n the DAC's"
        " differential current in codes with a draw of each bit's weight error (a unit's sigma"
        f" {100 * SIGMA_UNIT:g} %, bit k holding 2^k units) and lstep each fit's own (the model bench's lstep_v"
        " at that point, about -46 uV a code at typical). The feedback resistors' mismatch (sigma"
        f" {100 * SIGMA_RF:g} %) turns the trimmed output CM into a differential error that no step code removes."
        f" After the CM code, the production step trim ({len(trim.STEP_VICM)} VICM steps, step codes"
        f" {trim.STEP_RESET_CODE} and {trim.STEP_OTHER_CODE}, the predicted best and both neighbours) picks the"
        " step code at 27 C and 1.2 V; the figures are read over 10 mV steps at the five points, over the lower of"
        " the channel's gains at the span's ends, as the trim bench reads them.",
        "",
        f"## {n_yield}. Yield by process",
        "",
        "The worst shift of a part is the larger of its two channels' over the five points of its process, at the"
        " codes of the production procedure. The parts that the exhaustive search's codes keep, and those that"
        " the production procedure loses or gains against it, stand beside them.",
        "",
        "| process | parts | held | yield | median worst shift | 99th percentile | largest | trim failures |"
        " held, exhaustive | lost | gained |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for process in processes:
        t, e = tallies[process]["sparse"], tallies[process]["exhaustive"]
        med, p99, mx = _stats(t.worst)
        fails = ", ".join(f"{r} {c}" for r, c in t.reasons.items()) or "none"
        _, _, _, lost, gained = agreement[process]
        n = args.parts
        lines.append(f"| {process} | {n} | {t.held} | {100 * t.held / n:.2f} % | {med:.1f} mV | {p99:.1f} mV |"
                     f" {mx:.1f} mV | {fails} | {e.held} | {lost} | {gained} |")
    lines += ["", f"## {n_hand}. Hand-over after the step trim", "",
              "The worst peak-to-peak and the lowest hand-over CMRR of a part are taken over its two channels and"
              " the five points of its process; a part holds where both figures do. The step before the trim is"
              " the peak-to-peak at step code 32 at the trim point, of each channel.", "",
              "| process | parts | held | yield | held with the CM shift | worst peak-to-peak, median | 99th"
              " percentile | largest | lowest CMRR, median | 1st percentile | least | lowest at |"
              " step trim failures | step codes | readings, largest | step before trim, median | largest |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for process in processes:
        h, n = hands[process], args.parts
        med, p99, mx = _stats(h.pp)
        c = np.array(h.cmrr) if h.cmrr else np.array([np.nan])
        at = ", ".join(f"{point} {count}" for point, count in h.worst_at.most_common()) or "none"
        fails = ", ".join(f"{r} {k}" for r, k in h.reasons.items()) or "none"
        codes = f"{min(h.codes)} to {max(h.codes)}" if h.codes else "none"
        u = np.array(h.untrimmed) if h.untrimmed else np.array([np.nan])
        lines.append(f"| {process} | {n} | {h.held} | {100 * h.held / n:.2f} % | {h.both} | {med:.1f} uV |"
                     f" {p99:.1f} uV | {mx:.1f} uV | {np.median(c):.1f} dB | {np.percentile(c, 1):.1f} dB |"
                     f" {np.min(c):.1f} dB | {at} | {fails} | {codes} |"
                     f" {max(h.readings) if h.readings else 0} | {np.median(u):.0f} uV | {np.max(u):.0f} uV |")
    lines += ["", f"## {n_agree}. Agreement with the exhaustive search", "",
              "The channels on which the two procedures pick the same code, the readings that the production"
              " procedure took, and the shift at the trim point (27 C, 1.2 V, 41 steps) that a different pick"
              " added are given in the following table.", "",
              "| process | channels | same code | agreement | differ | readings, median | readings, largest |"
              " added shift, largest |",
              "|---|---|---|---|---|---|---|---|"]
    for process in processes:
        same_p, differ, extra, _, _ = agreement[process]
        n = 2 * args.parts
        t = tallies[process]["sparse"]
        diff = ", ".join(f"{k}: {v}" for k, v in sorted(differ.items())) or "none"
        worst_extra = f"{max(extra):+.1f} mV" if extra else "none"
        lines.append(f"| {process} | {n} | {same_p} | {100 * same_p / n:.2f} % | {diff} |"
                     f" {np.median(t.readings):.0f} | {max(t.readings)} | {worst_extra} |")
    lines += ["", f"## {n_codes}. Codes chosen", "",
              "The codes that each procedure chose, over both channels, are given in the following table.", "",
              "| process | procedure | " + " | ".join(f"code {c}" for c in range(16)) + " |",
              "|---|---|" + "---|" * 16]
    for process in processes:
        for search, name in (("sparse", "production"), ("exhaustive", "exhaustive")):
            codes = tallies[process][search].codes
            lines.append(f"| {process} | {name} | " + " | ".join(str(codes.get(c, 0)) for c in range(16)) + " |")
    lines += ["", f"## {n_nominal}. Nominal parts against the transistors", "",
              "A part without mismatch, channel 0, trimmed by the production procedure, is given in the following"
              f" table, beside the trim bench on the transistors ({TRANSISTOR_RUN}) at the process's sign-off corner.",
              "",
              "| process | code | code, exhaustive | " + " | ".join(f"shift {p}" for p in POINTS)
              + " | trim bench, transistors |",
              "|---|---|---|" + "---|" * len(POINTS) + "---|"]
    for process, outcome in nominal:
        o, e = outcome["sparse"], outcome["exhaustive"]
        lines.append(f"| {process} | {o.code} | {e.code} | " + " | ".join(f"{o.shifts[p]:.1f} mV" for p in POINTS)
                     + f" | {TRANSISTOR_TRIM[process]} |")
    lines += ["", "The shift at the trim point itself (27 C, 1.2 V) after the production trim spread as follows;"
              f" the transistors' 30 samples at typical gave 12.3 to 17.5 mV in {TRANSISTOR_RUN}.", "",
              "| process | least | median | largest |", "|---|---|---|---|"]
    for process in processes:
        values = tallies[process]["sparse"].at_trim
        lo, med, hi = np.percentile(values, [0, 50, 100]) if values else [np.nan] * 3
        lines.append(f"| {process} | {lo:.1f} mV | {med:.1f} mV | {hi:.1f} mV |")
    if missing:
        lines += ["", f"## {n_missing}. Not run", "",
                  f"The {' and '.join(missing)} process was not run: its five fits were not made. At slow devices the"
                  " model bench's DC sweeps of the two-channel macro converge slowly and stop above VICM = 0.9 V"
                  " (doc/failures.md)."]
    lines += ["", f"## {n_limits}. Limits", "",
              "The draws move the residual's offset and its slope a code; the residual's shape, which sets the"
              " shift left at the best code, is the nominal fit's in every part, and the trim units are drawn"
              " matched. The model's spread of the trimmed shift is therefore narrower than the transistors'"
              f" (section {n_nominal}), and its agreement between the procedures is an upper bound for parts whose"
              " units mismatch (tests/test_trim.py lists such misses). The step follows wN exactly: the pairs'"
              " gm/Id curvature, about 4 % of the step and not linear in wN, is left out, as is the drift of b"
              " itself (the DAC's own change with temperature and supply is in each point's fitted lstep)."]
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
