#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# model_bench.py  Verilog-A channel model fitted and checked against transistors
# ----------------------------------------------------------------------------------------------------------------
"""Model bench: fits model/quarail.va to the transistors of the run's corner, the offset step and the step trim
included, and compares the two on Gm(VICM), on the overload transfer and on the integrated input-referred noise."""

from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from quarail import model_fit, trim  # noqa: E402
from quarail.session import (OP_FAILED, OP_METHODS, BenchError, number, op_failed, op_order,  # noqa: E402
                             run_env, sweep_spec)

CHANNELS = (0, 1)
CM_CODES = (4, 8, 12)
STEP_FIT_CODE = 48  # read beside the reset step code for lstep: 16 codes, about 7 mV of VOUTP - VOUTN at wN = 1
VID_HALF = 0.0005  # each input moves +-0.5 mV: VID = +-1 mV, a central difference
OVERLOAD_STEP = 0.012  # each input a step: VID in 24 mV steps, out to the first step at or beyond +-VDD/2
OVERLOAD_MARGIN = 0.3  # the overload sweeps and the noise run at VICM 0.3 V, VDD/2 and VDD - 0.3 V
# .noise from 0.5 Hz to 1 MHz at 10 points a decade: the noise fit takes it to 5 kHz, and the TIA fit takes the
# gain that .noise reports (output over input noise) at mid-rail, so no AC run is needed
NOISE_SPAN = (0.5, 1e6, 10)
NOISE_FIT_TOP = 5e3
NOISE_BAND = (0.5, 150.0)  # the band of the noise row, integrated for the figure
OPENVAF = os.environ.get("OPENVAF", "openvaf")
MODEL_SOURCE = os.path.join(ROOT, "model", "quarail.va")
OUT_LOAD = "xcl{name} {node} VSS cap_cmim w=57.7u l=57.7u m=1"  # 5.0 pF, the next stage

LOG_FAILED = ("error", "timestep too small", "aborted", "no such vector", "iteration limit")


# ---- sources, macro and loads shared by both sessions ----

def sources(vdd: float, ibias: float) -> list[str]:
    lines = [
        "* The bench's resistors are noiseless (noisy=0), so .noise reads the channel's own noise, as the noise"
        " bench does.",
        "* supply through 10 Ohm",
        f"vsup VDDS 0 dc {vdd}",
        "rsup VDDS VDD 10 noisy=0",
        "vss VSS 0 0",
        "* bias current into the pin, 100 MOhm || 1 pF across the source",
        f"iib VDD IBIAS dc {ibias:.6g}",
        "rib VDD IBIAS 100meg noisy=0",
        "cib VDD IBIAS 1p",
        "* mid-rail reference through 10 kOhm with 100 nF",
        f"vrefs VREFS VSS dc {vdd / 2}",
        "rref VREFS VREF 10k noisy=0",
        "cref VREF VSS 100n",
        "* input common mode and differential input; each input through 51 kOhm || 47 nF",
        "* edn repeats vdp with the opposite sign, so VID = 2 vdp: each of vdp's steps moves both inputs",
        f"vcm CMS VSS dc {vdd / 2}",
        f"vdp INPS CMS dc {VID_HALF} ac 1",
        "edn CMS INNS INPS CMS 1",
    ]
    for ch in CHANNELS:
        lines += [f"rep{ch} INPS INP{ch} 51k noisy=0", f"cep{ch} INPS INP{ch} 47n",
                  f"ren{ch} INNS INN{ch} 51k noisy=0", f"cen{ch} INNS INN{ch} 47n"]
    lines.append("* trim and step pins through 10 kOhm from one source a bit; both channels get the same codes")
    for b in range(4):
        level = vdd if trim.RESET_CODE >> b & 1 else 0.0
        lines += [f"vt{b} T{b}S VSS dc {level}"] + [f"rt{ch}{b} T{b}S T{ch}{b} 10k noisy=0" for ch in CHANNELS]
    for b in range(model_fit.STEP_BITS):
        level = vdd if model_fit.STEP_RESET >> b & 1 else 0.0
        lines += [f"vs{b} S{b}S VSS dc {level}"] + [f"rs{ch}{b} S{b}S S{ch}{b} 10k noisy=0" for ch in CHANNELS]
    lines.append("* next stage on each output: 5 pF of cap_cmim")
    for ch in CHANNELS:
        for side in ("P", "N"):
            lines.append(OUT_LOAD.format(name=f"{side}{ch}", node=f"VOUT{side}{ch}"))
    return lines


def pins(vdd: float, vector: str = "c", source: str = "vt", bits: int = 4) -> list[str]:
    """Trim pin sources (vt) from the vector c (the CM code), or step pin sources (vs) from another vector."""
    out = []
    for b in range(bits):
        out += [f"let tl = {vdd} * (floor({vector} / {2 ** b}) - 2 * floor({vector} / {2 ** (b + 1)}))",
                f"alter {source}{b} dc = $&tl"]
    return out


def step_pins(vdd: float, step: int) -> list[str]:
    return [f"let s = {step}", *pins(vdd, "s", "vs", model_fit.STEP_BITS)]


OUTPUTS = " ".join(f"v(voutp{ch}) v(voutn{ch})" for ch in CHANNELS)


def sweep(vdd: float, name: str) -> list[str]:
    """One DC sweep of VICM over the plan, upwards."""
    start, stop, step, _ = sweep_spec(vdd)
    line = f"dc vcm {start:.8f} {stop:.8f} {step:.8f}"
    return [line, f"wrdata {name}.txt {OUTPUTS} v(vref)", "destroy all"]


def overload_vicm(vdd: float) -> list[float]:
    return [OVERLOAD_MARGIN, vdd / 2, vdd - OVERLOAD_MARGIN]


def overload_steps(vdd: float) -> int:
    """Steps of vdp on each side: to the first whole step at or beyond VDD/4 (VID = VDD/2)."""
    return math.ceil(vdd / 4 / OVERLOAD_STEP - 1e-6)


def overload(vdd: float, prefix: str) -> list[str]:
    """VID swept from 0 outwards on each side at each VICM of the plan, at VID = 0 to start."""
    end = overload_steps(vdd) * OVERLOAD_STEP
    vods = " ".join(f"vod{ch}" for ch in CHANNELS)
    lines = ["alter vdp dc = 0"]
    for k, vicm in enumerate(overload_vicm(vdd)):
        lines.append(f"alter vcm dc = {vicm:.6f}")
        for side, sign in (("pos", 1), ("neg", -1)):
            lines += [f"dc vdp 0 {sign * end:.6f} {sign * OVERLOAD_STEP:.6f}",
                      *(f"let vod{ch} = v(voutp{ch}) - v(voutn{ch})" for ch in CHANNELS),
                      f"wrdata {prefix}overload_{k}_{side}.txt {vods}", "destroy all"]
    return lines + [f"alter vcm dc = {vdd / 2}"]


def noise(vdd: float, prefix: str) -> list[str]:
    """.noise of each channel's VOUTP - VOUTN at each VICM of the plan, referred to vdp, VID = 0."""
    lo, hi, points = NOISE_SPAN
    lines = ["alter vdp dc = 0"]
    for k, vicm in enumerate(overload_vicm(vdd)):
        lines.append(f"alter vcm dc = {vicm:.6f}")
        for ch in CHANNELS:
            lines += [f"noise v(voutp{ch}, voutn{ch}) vdp dec {points} {lo:g} {hi:g}", "setplot previous",
                      f"wrdata {prefix}noise_{k}_{ch}.txt inoise_spectrum onoise_spectrum", "destroy all"]
    return lines + [f"alter vcm dc = {vdd / 2}"]


def transistor_deck(header: str, netlist: str, vdd: float, ibias: float, op_method: str) -> str:
    spice = os.path.join(ROOT, "spice")
    ammeters = [f"vf{side}{ch} VOUT{side.upper()}{ch} FB{side.upper()}{ch} 0" for ch in CHANNELS for side in "pn"]
    steps = []
    for sign, name in ((1, "pos"), (-1, "neg")):
        steps += [f"alter vdp dc = {sign * VID_HALF}", "op"]
        steps += [f"let vod{name}{ch} = v(voutp{ch}) - v(voutn{ch})" for ch in CHANNELS]
        steps += [f"let iod{name}{ch} = i(vfp{ch}) - i(vfn{ch})" for ch in CHANNELS]
        steps += [f"set vod{name}{ch} = $&vod{name}{ch}" for ch in CHANNELS]
        steps += [f"set iod{name}{ch} = $&iod{name}{ch}" for ch in CHANNELS]
    steps += [f"let rf{ch} = ($vodpos{ch} - $vodneg{ch}) / ($iodpos{ch} - $iodneg{ch})" for ch in CHANNELS]
    steps += [f"let vodp{ch} = $vodpos{ch}" for ch in CHANNELS] + [f"let vodn{ch} = $vodneg{ch}" for ch in CHANNELS]
    lines = [
        "* Quarail model bench: the transistors' Gm, overload, noise, response and output CM (benches/model_bench.py)",
        f".include {header}",
        f".include {netlist}",
        ".option rshunt=1e11",
        *(f".include {os.path.join(spice, name)}" for name in
          ("qr_tia.spice", "qr_channel.spice", "quarail_open.spice")),
        "",
        *sources(vdd, ibias),
        "* the macro, both channels, each loop closed through an ammeter that reads its Rf current",
        "xq VDD VSS IBIAS VREF INP0 INN0 VOUTP0 VOUTN0 FBP0 FBN0 INP1 INN1 VOUTP1 VOUTN1 FBP1 FBN1"
        " T00 T01 T02 T03 T10 T11 T12 T13 S00 S01 S02 S03 S04 S05 S10 S11 S12 S13 S14 S15 quarail_open",
        *ammeters,
        "",
        ".control",
        "set num_threads=1",
        *OP_METHODS[op_method],
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* at mid-rail: each channel's transimpedance, output step over Rf current step for VID = +-1 mV;"
        " the supply current",
        *steps,
        "let isup = -i(vsup)",
        "let vddv = v(vdd)",
        "wrdata op.txt " + " ".join(f"rf{ch} vodp{ch} vodn{ch}" for ch in CHANNELS) + " isup vddv",
        "destroy all",
        "",
        "* Gm sweeps at VID = +1 mV and -1 mV",
        f"alter vdp dc = {VID_HALF}",
        *sweep(vdd, "gm_pos"),
        f"alter vdp dc = {-VID_HALF}",
        *sweep(vdd, "gm_neg"),
        "",
        "* overload transfer and noise at three VICM",
        *overload(vdd, ""),
        *noise(vdd, ""),
        "",
        "* output common mode at VID = 0, three codes",
        "alter vdp dc = 0",
    ]
    for code in CM_CODES:
        lines += [f"let c = {code}", *pins(vdd), *sweep(vdd, f"cm_c{code}")]
    lines += [
        "",
        f"* the output at the reset CM code and step code {STEP_FIT_CODE}; the reset step code's is the sweep at code 8",
        f"let c = {trim.RESET_CODE}",
        *pins(vdd),
        *step_pins(vdd, STEP_FIT_CODE),
        *sweep(vdd, f"step_s{STEP_FIT_CODE}"),
        "echo model_bench: session complete",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_deck(header: str, osdi: str, vdd: float, ibias: float, fits: dict) -> str:
    models = []
    for ch in CHANNELS:
        params = " ".join(f"{k}={v:.9g}" for k, v in model_fit.va_params(fits[ch]).items())
        step = " ".join(f"S{ch}{b}" for b in range(model_fit.STEP_BITS))
        models += [f".model qrm{ch} quarail_channel {params}",
                   f"nch{ch} VDD VSS INP{ch} INN{ch} VOUTP{ch} VOUTN{ch} VREF T{ch}0 T{ch}1 T{ch}2 T{ch}3 {step} qrm{ch}"]
    lines = [
        "* Quarail model bench: the Verilog-A model on the transistors' runs, same sources and loads (benches/model_bench.py)",
        f".include {header}",
        "",
        *sources(vdd, ibias),
        "* the model, one instance a channel with that channel's fit",
        *models,
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "* tight tolerances: the outputs move by 10 mV for each 1 mV of VID, and Gm is read from their difference",
        "option reltol=1e-7 vntol=1e-10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alter vdp dc = {VID_HALF}",
        *sweep(vdd, "model_gm_pos"),
        f"alter vdp dc = {-VID_HALF}",
        *sweep(vdd, "model_gm_neg"),
        *overload(vdd, "model_"),
        *noise(vdd, "model_"),
        "alter vdp dc = 0",
        *sweep(vdd, "model_step_s32"),
        *step_pins(vdd, STEP_FIT_CODE),
        *sweep(vdd, f"model_step_s{STEP_FIT_CODE}"),
        "echo model_bench: session complete",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---- running and reading ----

def run_ngspice(run_dir: str, name: str, text: str) -> str:
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(text)
    proc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(run_dir, name + ".log"), "w", encoding="utf-8") as f:
        f.write(log)
    return log if proc.returncode == 0 else log + f"\nmodel_bench: ngspice exit {proc.returncode}\n"


def check_log(log: str, name: str) -> None:
    bad = [line for line in log.splitlines() if any(k in line.lower() for k in LOG_FAILED + OP_FAILED)
           and "vmax" not in line]
    if bad or "model_bench: session complete" not in log or "ngspice exit" in log:
        detail = "; ".join(bad[:5]) or "no completion line"
        raise BenchError(f"{name}: ngspice failed: {detail}")


def read_columns(path: str, columns: int, rows: int | None = None) -> np.ndarray:
    """A wrdata file (header line skipped) as an array; every row exactly `columns` finite numbers."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} is missing: the simulation did not write it")
    data = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, 1):
            cols = line.split()
            if not cols or (n == 1 and not cols[0][0].isdigit() and cols[0][0] not in "+-."):
                continue
            if len(cols) != columns:
                raise BenchError(f"{os.path.basename(path)}:{n}: {len(cols)} columns, expected {columns}")
            data.append([number(c, f"{os.path.basename(path)}:{n}") for c in cols])
    if not data or (rows is not None and len(data) != rows):
        raise BenchError(f"{os.path.basename(path)}: {len(data)} rows, expected {rows}")
    return np.array(data)


def read_sweep(run_dir: str, name: str, vdd: float) -> tuple[np.ndarray, dict, np.ndarray]:
    """(vicm, {channel: (voutp, voutn)}, vref) of one sweep file at the plan's steps, in rising VICM."""
    plan = trim.vicm_steps(vdd)
    d = read_columns(os.path.join(run_dir, f"{name}.txt"), 2 + 2 * len(CHANNELS), len(plan))
    if d[0, 0] > d[-1, 0]:  # a sweep taken downwards
        d = d[::-1]
    if np.max(np.abs(d[:, 0] - np.array(plan))) > 1e-6:
        raise BenchError(f"{name}: the VICM steps differ from the plan's")
    out = {ch: (d[:, 1 + 2 * i], d[:, 2 + 2 * i]) for i, ch in enumerate(CHANNELS)}
    return d[:, 0], out, d[:, -1]


def gm_curves(run_dir: str, prefix: str, vdd: float, rf: dict) -> tuple[np.ndarray, dict]:
    """Gm(VICM) of each channel from the +-1 mV sweeps: the difference of VOUTP - VOUTN over 2 mV, over Rf."""
    vicm, pos, _ = read_sweep(run_dir, prefix + "gm_pos", vdd)
    vicm_n, neg, _ = read_sweep(run_dir, prefix + "gm_neg", vdd)
    if np.max(np.abs(vicm - vicm_n)) > 1e-6:
        raise BenchError(f"{prefix}gm sweeps: the two VICM scales differ")
    gm = {}
    for ch in CHANNELS:
        vod_p = pos[ch][0] - pos[ch][1]
        vod_n = neg[ch][0] - neg[ch][1]
        gm[ch] = (vod_p - vod_n) / (4 * VID_HALF) / rf[ch]
    return vicm, gm


def read_overload(run_dir: str, prefix: str, vdd: float) -> dict:
    """{channel: [(VICM, VID, VOUTP - VOUTN)]} of the overload sweeps, each from the most negative VID up."""
    n = overload_steps(vdd) + 1
    out = {ch: [] for ch in CHANNELS}
    for k, vicm in enumerate(overload_vicm(vdd)):
        sides = [read_columns(os.path.join(run_dir, f"{prefix}overload_{k}_{side}.txt"), 1 + len(CHANNELS), n)
                 for side in ("neg", "pos")]
        neg, pos = sides[0][::-1], sides[1][1:]  # VID = 0 once, from the positive side
        d = np.vstack([neg, pos])
        vid = 2 * d[:, 0]
        if np.any(np.diff(vid) <= 0) or abs(vid[-1] - 2 * (n - 1) * OVERLOAD_STEP) > 1e-6:
            raise BenchError(f"{prefix}overload at VICM {vicm:.3f} V: the VID steps differ from the plan's")
        for i, ch in enumerate(CHANNELS):
            out[ch].append((vicm, vid, d[:, 1 + i]))
    return out


def read_noise(run_dir: str, prefix: str, vdd: float) -> tuple[np.ndarray, dict, dict]:
    """(frequencies, {channel: {VICM: input-referred PSD of VID, V^2/Hz}}, {channel: {VICM: |VOD / VID|}});
    vdp is half of VID."""
    lo, hi, points = NOISE_SPAN
    count = round(points * math.log10(hi / lo)) + 1
    freq, psd, gain = None, {ch: {} for ch in CHANNELS}, {ch: {} for ch in CHANNELS}
    for k, vicm in enumerate(overload_vicm(vdd)):
        for ch in CHANNELS:
            d = read_columns(os.path.join(run_dir, f"{prefix}noise_{k}_{ch}.txt"), 3, count)
            if freq is None:
                freq = d[:, 0]
            elif np.max(np.abs(d[:, 0] / freq - 1)) > 1e-9:
                raise BenchError(f"{prefix}noise: the frequencies differ between runs")
            if np.any(d[:, 1:] <= 0):
                raise BenchError(f"{prefix}noise_{k}_{ch}: a noise density that is not positive")
            psd[ch][vicm] = (2 * d[:, 1]) ** 2
            gain[ch][vicm] = d[:, 2] / d[:, 1] / 2
    return freq, psd, gain


def band_noise(freq, spectra: dict) -> dict:
    """{VICM: integrated input-referred noise over the noise row's band, V}."""
    return {v: model_fit.integrated_noise(freq, psd, *NOISE_BAND) for v, psd in spectra.items()}


def compile_model(run_dir: str) -> str:
    if shutil.which(OPENVAF) is None:
        raise BenchError(f"{OPENVAF} is not on the PATH: the model cannot be compiled")
    out = os.path.join(run_dir, "quarail.osdi")
    if os.path.exists(out):
        os.remove(out)
    proc = subprocess.run([OPENVAF, MODEL_SOURCE, "-o", out], capture_output=True, text=True)
    with open(os.path.join(run_dir, "openvaf.log"), "w", encoding="utf-8") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not os.path.exists(out):
        raise BenchError(f"openvaf failed (exit {proc.returncode}): {(proc.stdout + proc.stderr).strip()[:400]}")
    return out


def main() -> int:
    t0 = time.monotonic()
    cpu0 = os.times()
    run = run_env("model")
    run_dir, header, netlist, corner, process = run.dir, run.header, run.netlist, run.corner, run.process
    vdd, temp, ibias = run.vdd, run.temp, run.ibias

    # transistors
    for op_method in op_order(process):
        for name in os.listdir(run_dir):
            if name.endswith(".txt") and name.startswith(("op", "gm_", "cm_", "step_", "overload_", "noise_",
                                                           "model_")):
                os.remove(os.path.join(run_dir, name))
        log = run_ngspice(run_dir, "transistors", transistor_deck(header, netlist, vdd, ibias, op_method))
        if not op_failed(log):
            break
        print(f"model: an operating point failed with op method '{op_method}'; the session runs again with the next")
    check_log(log, "transistors")
    t_tr = time.monotonic() - t0

    op = read_columns(os.path.join(run_dir, "op.txt"), 1 + 3 * len(CHANNELS) + 2, 1)[0]
    rf = {ch: op[1 + 3 * i] for i, ch in enumerate(CHANNELS)}
    for ch, r in rf.items():
        if not 1e4 < r < 1e7:
            raise BenchError(f"channel {ch}: Rf reads {r:.4g} Ohm")
    vos = {ch: model_fit.input_offset(op[2 + 3 * i], op[3 + 3 * i], 2 * VID_HALF, -2 * VID_HALF)
           for i, ch in enumerate(CHANNELS)}
    isup = op[-2]
    vdd_pin = op[-1]  # the macro's own supply pin, behind the 10 Ohm: the model reads the same
    if abs(vdd_pin - vdd) > 0.01:
        raise BenchError(f"VDD pin reads {vdd_pin:.4f} V, set to {vdd:g} V")
    vicm, gm_tr = gm_curves(run_dir, "", vdd, rf)
    cm = {}
    for code in CM_CODES:
        v, outs, vref = read_sweep(run_dir, f"cm_c{code}", vdd)
        for ch in CHANNELS:
            p, n = outs[ch]
            cm.setdefault(ch, {})[code] = (p + n) / 2 - vref
    vod_step = {}
    _, at_step, _ = read_sweep(run_dir, f"step_s{STEP_FIT_CODE}", vdd)
    for ch in CHANNELS:
        p, n = at_step[ch]
        vod_step[ch] = p - n
    vod_reset = {}
    _, at_reset, _ = read_sweep(run_dir, f"cm_c{trim.RESET_CODE}", vdd)
    for ch in CHANNELS:
        p, n = at_reset[ch]
        vod_reset[ch] = p - n
    over_tr = read_overload(run_dir, "", vdd)
    freq, noise_tr, gain_tr = read_noise(run_dir, "", vdd)
    fit_band = freq <= NOISE_FIT_TOP * (1 + 1e-9)
    mid = overload_vicm(vdd)[1]

    # fits
    fits, steps = {}, {}
    for ch in CHANNELS:
        gm_fit = model_fit.fit_gm(vicm, gm_tr[ch], vdd_pin)
        res_fit = model_fit.fit_residual(vicm, cm[ch], rf[ch], vdd_pin, gm_fit)
        tia_fit = model_fit.fit_tia(freq, gain_tr[ch][mid])
        # The model's offset is vos + b wN: vos is what the mid-rail operating points read less b wN there.
        steps[ch] = model_fit.fit_step(vicm, {model_fit.STEP_RESET: vod_reset[ch], STEP_FIT_CODE: vod_step[ch]},
                                       gm_tr[ch], rf[ch], gm_fit)
        b = steps[ch].b
        vos_model = vos[ch] - b * float(model_fit.n_share(gm_fit, [mid])[0])
        start = model_fit.ChannelFit(vdd=vdd_pin, rf=rf[ch], idd=isup / len(CHANNELS), gm=gm_fit, residual=res_fit,
                                     overload=model_fit.OverloadFit(0.07, 0.07, 3e-6, 3e-6, 1e-7, 1.0),
                                     noise=model_fit.NoiseFit(0, 0, 0, 0, 0, 0), tia=tia_fit, vos=vos_model,
                                     b=b, lstep_v=steps[ch].lstep_v)
        start.overload = model_fit.fit_overload(over_tr[ch], start, vdd / 2)
        start.noise = model_fit.fit_noise(freq[fit_band], {v: psd[fit_band] for v, psd in noise_tr[ch].items()},
                                          start)
        fits[ch] = start
    with open(os.path.join(run_dir, "model_fit.json"), "w", encoding="utf-8") as f:
        json.dump({"corner": corner, "process": process, "vdd": vdd, "temp": temp,
                   "channels": {str(ch): fits[ch].as_dict() for ch in CHANNELS}}, f, indent=1)

    # the model, same runs
    osdi = compile_model(run_dir)
    log = run_ngspice(run_dir, "model", model_deck(header, osdi, vdd, ibias, fits))
    check_log(log, "model")
    vicm_m, gm_model = gm_curves(run_dir, "model_", vdd, rf)
    if np.max(np.abs(vicm_m - vicm)) > 1e-6:
        raise BenchError("the model's VICM steps differ from the transistors'")
    over_model = read_overload(run_dir, "model_", vdd)
    freq_m, noise_model, gain_model = read_noise(run_dir, "model_", vdd)
    if np.max(np.abs(freq_m / freq - 1)) > 1e-9:
        raise BenchError("the model's noise frequencies differ from the transistors'")
    _, model_s32, _ = read_sweep(run_dir, "model_step_s32", vdd)
    _, model_s_fit, _ = read_sweep(run_dir, f"model_step_s{STEP_FIT_CODE}", vdd)

    # figures
    errors, over_err, noise_err, lines = {}, {}, {}, []
    for ch in CHANNELS:
        errors[ch] = model_fit.gm_error_pct(gm_model[ch], gm_tr[ch])
        tr = np.concatenate([y for _, _, y in over_tr[ch]])
        mo = np.concatenate([y for _, _, y in over_model[ch]])
        if max(abs(a[1] - b[1]).max() for a, b in zip(over_tr[ch], over_model[ch])) > 1e-9:
            raise BenchError(f"channel {ch}: the model's VID steps differ from the transistors'")
        over_err[ch] = model_fit.overload_error_pct(mo, tr)
        k = int(np.argmax(np.abs(mo - tr)))
        at = [(v, x) for v, vid, _ in over_tr[ch] for x in vid][k]
        n_tr, n_mo = band_noise(freq, noise_tr[ch]), band_noise(freq, noise_model[ch])
        per_vicm = {v: model_fit.noise_error_pct(n_mo[v], n_tr[v]) for v in n_tr}
        worst_v, noise_err[ch] = model_fit.worst(per_vicm)
        f = fits[ch]
        g = f.gm
        d_tr = vod_step[ch] - vod_reset[ch]
        d_mo = (model_s_fit[ch][0] - model_s_fit[ch][1]) - (model_s32[ch][0] - model_s32[ch][1])
        mean_us = float(np.mean(gm_tr[ch])) * 1e6
        spread = model_fit.gm_spread_pct(gm_tr[ch])
        at_gm = float(vicm[int(np.argmax(np.abs(gm_model[ch] - gm_tr[ch])))])
        bw_tr = model_fit.corner_3db(freq, gain_tr[ch][mid])
        bw_mo = model_fit.corner_3db(freq, gain_model[ch][mid])
        o, r = f.overload, f.residual
        lines += [
            f"model: channel {ch}: transimpedance {f.rf / 1e3:.2f} kOhm; transistors' Gm mean {mean_us:.2f} uS, spread"
            f" {spread:.2f} %; fit {g.describe()}",
            f"model: channel {ch}: Gm error {errors[ch]:.3f} % of the mean at worst (VICM {at_gm:.3f} V);"
            f" fit alone {model_fit.gm_error_pct(model_fit.gm_curve(g, vicm, vdd_pin), gm_tr[ch]):.3f} %",
            f"model: channel {ch}: residual fit, codes {' '.join(map(str, CM_CODES))}: rms {r.rms_mv:.3f} mV,"
            f" worst {r.worst_mv:.3f} mV; output CM slope {r.code_slope_mv():+.2f} mV a code (top quarter"
            f" minus bottom quarter of the sweep)",
            f"model: channel {ch}: input offset {vos[ch] * 1e6:+.3f} uV (mid-rail, VID = +-1 mV); offset step b"
            f" {f.b * 1e6:+.3f} uV at wN = 1 and {steps[ch].offset * 1e6:+.3f} uV at wN = 0 (step code"
            f" {model_fit.STEP_RESET}, VICM sweep at VID = 0), so vos {f.vos * 1e6:+.3f} uV",
            f"model: channel {ch}: step trim lstep {f.lstep_v * 1e6:+.3f} uV a code at wN = 1 (codes"
            f" {model_fit.STEP_RESET} and {STEP_FIT_CODE}); largest departure from lstep wN"
            f" {steps[ch].linearity_pct:.2f} % of lstep; VOUTP - VOUTN moves by {d_tr[-1] * 1e3:+.3f} mV"
            f" (transistors) and {d_mo[-1] * 1e3:+.3f} mV (model) at VICM {vicm[-1]:.3f} V, by"
            f" {d_tr[0] * 1e3:+.3f} / {d_mo[0] * 1e3:+.3f} mV at {vicm[0]:.3f} V; largest difference"
            f" {np.max(np.abs(d_mo - d_tr)) * 1e6:.1f} uV",
            f"model: channel {ch}: overload fit: tanh widths {o.vsn * 1e3:.1f} mV (N), {o.vsp * 1e3:.1f} mV (P),"
            f" fold clips {o.ilimn * 1e6:.3f} uA (N), {o.ilimp * 1e6:.3f} uA (P), knee {o.iknee * 1e9:.1f} nA,"
            f" source shift {o.kshift:.3f}; fit alone {o.worst_mv:.2f} mV at worst",
            f"model: channel {ch}: overload error {over_err[ch]:.3f} % of the transistors' swing"
            f" {(tr.max() - tr.min()) * 1e3:.1f} mV, {np.max(np.abs(mo - tr)) * 1e3:.2f} mV at VICM {at[0]:.3f} V,"
            f" VID {at[1] * 1e3:+.0f} mV",
            f"model: channel {ch}: noise fit {f.noise.describe()}; fit alone {f.noise.rms_pct:.2f} % rms",
            f"model: channel {ch}: noise {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, input-referred, transistors /"
            f" model: " + ", ".join(f"{n_tr[v] * 1e6:.3f} / {n_mo[v] * 1e6:.3f} uV at VICM {v:.3f} V" for v in n_tr)
            + f"; worst error {noise_err[ch]:.3f} % (VICM {worst_v:.3f} V)",
            f"model: channel {ch}: TIA loop f0 {f.tia.f0 / 1e3:.1f} kHz, q {f.tia.q:.3f} (fit {f.tia.rms_pct:.2f} %"
            f" rms); -3 dB at {bw_tr / 1e3:.1f} kHz (transistors), {bw_mo / 1e3:.1f} kHz (model); gain"
            f" {gain_tr[ch][mid][0]:.3f} V/V at {freq[0]:g} Hz (.noise, mid-rail)",
        ]
    worst_ch, worst = model_fit.worst(errors)
    worst_over_ch, worst_over = model_fit.worst(over_err)
    worst_noise_ch, worst_noise = model_fit.worst(noise_err)
    cpu1 = os.times()
    cpu = (cpu1.children_user + cpu1.children_system + cpu1.user + cpu1.system
           - cpu0.children_user - cpu0.children_system - cpu0.user - cpu0.system)

    print(f"model: corner {corner} (process {process}, {vdd:g} V, {temp:g} C), two-channel macro, both channels"
          f" swept in each run; transistors {t_tr:.1f} s, all {time.monotonic() - t0:.1f} s, {cpu:.1f} s of CPU")
    for line in lines:
        print(line)
    print(f"model: supply current {isup * 1e6:.2f} uA for the macro at mid-rail, {isup / 2 * 1e6:.2f} uA a"
          f" channel in the model; the worse channel is {worst_ch} on Gm, {worst_over_ch} on overload,"
          f" {worst_noise_ch} on noise")
    print(f"gm_err_pct = {worst:.4f}")
    print(f"overload_err_pct = {worst_over:.4f}")
    print(f"noise_err_pct = {worst_noise:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_fit.FitError) as e:
        print(f"model bench: {type(e).__name__}: {e}", file=sys.stderr)
        print(f"model bench: {type(e).__name__}: {e}")
        sys.exit(2)
