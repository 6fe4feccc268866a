#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# plots.py  Datasheet curves from sign-off run folders
# ------------------------------------------------------------------------------------------------------------
"""doc/plots.py RUN_SPEC_DIR OUT_DIR 'run': reads gm_sweep, trim and overload runs under RUN_SPEC_DIR (a `signoff
run` or `signoff sim` spec folder) and writes gm_vs_vicm.png, cm_vs_vicm.png and overload_transfer.png into OUT_DIR,
and from the model bench's run model_overload.png.

doc/plots.py pickup RUN_SPEC_DIR OUT_DIR 'run': pickup.png from the pickup bench's runs (closing/pickup.toml).
doc/plots.py handover RUN_SPEC_DIR OUT_DIR 'run' CORNER: handover_CORNER.png from the trim bench's runs at that
corner, nominal and samples."""

from __future__ import annotations

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
MAINS_HZ = 50.0
STEP_RESET_CODE = 32
TRIM_VDD = 1.2


class PlotError(Exception):
    """A run folder or table is missing or cannot be read."""


# ============================================================================================================
# Readers
# ============================================================================================================

def gm_table(run_log: str) -> list[tuple[float, float, float]]:
    """(VICM, Gm channel 0, Gm channel 1) in V and uS, from the table the gm_sweep deck prints."""
    rows, inside = [], False
    with open(run_log, encoding="utf-8", errors="replace") as f:
        for line in f:
            cols = line.split()
            if cols[:5] == ["Index", "v-sweep", "vicm", "gmu0", "gmu1"]:
                inside = True
                continue
            if inside and cols and cols[0].isdigit() and len(cols) == 5:
                rows.append((float(cols[2]), float(cols[3]), float(cols[4])))
            elif inside and rows and cols and not cols[0].startswith("-"):
                break
    if len(rows) < 10:
        raise PlotError(f"{run_log}: no Gm table")
    return rows


def columns(path: str, count: int) -> list[list[float]]:
    """The rows of a wrdata file after its header line, each exactly `count` numbers."""
    rows = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f):
            cols = line.split()
            if n == 0:
                continue
            if len(cols) != count:
                raise PlotError(f"{path}:{n + 1}: {len(cols)} columns, expected {count}")
            rows.append([float(c) for c in cols])
    return rows


def cm_table(path: str) -> list[tuple[float, float, float]]:
    """(VICM, output CM channel 0, output CM channel 1) in V, from a trim run's corner sweep."""
    rows = [(v, (p0 + n0) / 2, (p1 + n1) / 2) for v, p0, n0, p1, n1 in columns(path, 5)]
    if len(rows) < 10:
        raise PlotError(f"{path}: too few steps")
    return rows


# ============================================================================================================
# Figures
# ============================================================================================================

def finish(fig, ax, xlabel: str, ylabel: str, title: str, caption: str, out: str, ncol: int = 1) -> None:
    """Labels, grid, legend and caption, then the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=ncol)
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def plot_gm(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for corner in CORNERS:
        rows = gm_table(os.path.join(spec, "gm_sweep", corner, "run.log"))
        ax.plot([r[0] for r in rows], [r[1] for r in rows], label=f"{corner}, channel 0")
        ax.plot([r[0] for r in rows], [r[2] for r in rows], ":", color=ax.lines[-1].get_color(),
                label=f"{corner}, channel 1")
    finish(fig, ax, "input common mode VICM (V)", "Gm (uS)", "Channel transconductance against VICM", caption, out,
           ncol=2)


def plot_cm(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    folder = os.path.join(spec, "trim", "typical")
    for name, label, style in (("corner_s1.txt", "code 8 (untrimmed)", "--"), ("corner_s0.txt", "trimmed", "-")):
        rows = cm_table(os.path.join(folder, name))
        v0 = rows[0][1]
        ax.plot([r[0] for r in rows], [(r[1] - v0) * 1e3 for r in rows], style, label=f"{label}, channel 0")
        ax.plot([r[0] for r in rows], [(r[2] - rows[0][2]) * 1e3 for r in rows], style, alpha=0.5,
                label=f"{label}, channel 1")
    finish(fig, ax, "input common mode VICM (V)", "output CM change from VICM = 0.1 V (mV)",
           "Output common mode against VICM, typical corner", caption, out)


def transfer_table(folder: str, ch: int) -> tuple[float, list[tuple[float, float]]]:
    """(VICM, [(VID, VOUTP - VOUTN)]) of one channel at the middle of the overload bench's three VICM, both
    sides joined, VID rising."""
    found = {}
    for name in os.listdir(folder):
        parts = name[:-4].split("_") if name.endswith(".txt") else []
        if len(parts) == 4 and parts[0] == "transfer" and parts[1] == f"ch{ch}":
            found.setdefault(float(parts[2][4:]), {})[parts[3]] = os.path.join(folder, name)
    if len(found) != 3 or any(set(sides) != {"side0", "side1"} for sides in found.values()):
        raise PlotError(f"{folder}: expected both sides at three VICM for channel {ch}")
    vicm = sorted(found)[1]
    rows = []
    for side in ("side1", "side0"):
        rows += [(vid, vod) for _, vid, vod in columns(found[vicm][side], 3)]
    rows.sort()
    if len(rows) < 20:
        raise PlotError(f"{folder}: too few steps")
    return vicm, rows


def plot_transfer(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for corner in CORNERS:
        vicm, rows = transfer_table(os.path.join(spec, "overload", corner), 0)
        ax.plot([r[0] * 1e3 for r in rows], [r[1] for r in rows], label=f"{corner}, VICM {vicm:g} V")
    finish(fig, ax, "differential input VID (mV)", "VOUTP - VOUTN (V)", "Overload transfer of channel 0", caption,
           out)


def model_transfer(folder: str, prefix: str, k: int) -> list[tuple[float, float]]:
    """[(VID, VOUTP - VOUTN of channel 0)] of the model bench's overload sweeps at its k-th VICM, VID rising."""
    rows = []
    for side in ("neg", "pos"):
        path = os.path.join(folder, f"{prefix}overload_{k}_{side}.txt")
        rows += [(2 * half, vod) for half, vod, _ in columns(path, 3)]
    rows = sorted(set(rows))
    if len(rows) < 20:
        raise PlotError(f"{folder}: too few steps")
    return rows


def plot_model(spec: str, out: str, caption: str) -> None:
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    folder = os.path.join(spec, "model", "typical")
    for k, label in enumerate(("VICM 0.3 V", "VICM VDD/2", "VICM VDD - 0.3 V")):
        rows = model_transfer(folder, "", k)
        ax.plot([r[0] * 1e3 for r in rows], [r[1] for r in rows], label=f"transistors, {label}")
        rows = model_transfer(folder, "model_", k)
        ax.plot([r[0] * 1e3 for r in rows], [r[1] for r in rows], "--", color=ax.lines[-1].get_color(),
                label=f"model, {label}")
    finish(fig, ax, "differential input VID (mV)", "VOUTP - VOUTN (V)",
           "Overload transfer of channel 0, model against transistors, typical corner", caption, out, ncol=2)


# ============================================================================================================
# Mains pickup and the hand-overs
# ============================================================================================================

def runs_of(folder: str, corner: str) -> list[tuple[str, str]]:
    """(label, path) of a bench's run folders at one corner: the nominal run, then the samples in order."""
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder")
    found = []
    for name in os.listdir(folder):
        if name == corner:
            found.append((0, "nominal", os.path.join(folder, name)))
        elif name.startswith(f"{corner}_sample_") and name[len(corner) + 8:].isdigit():
            k = int(name[len(corner) + 8:])
            found.append((k, f"sample {k}", os.path.join(folder, name)))
    if not found:
        raise PlotError(f"{folder}: no run at corner {corner}")
    return [(label, path) for _, label, path in sorted(found)]


def printed(log: str, prefix: str) -> list[str]:
    """The lines of a command bench's log that start with `prefix`."""
    with open(log, encoding="utf-8", errors="replace") as f:
        return [line.strip() for line in f if line.startswith(prefix)]


def pickup_run(folder: str) -> tuple[float, list[float], dict]:
    """(gain of each channel, time over the last whole period from its start, {channel: (VOUTP - VOUTN) / G in
    uV, mean removed}) of one pickup session."""
    ac = columns(os.path.join(folder, "pickup_ac.txt"), 5)
    if len(ac) != 1 or abs(ac[0][0] - MAINS_HZ) > 1e-6:
        raise PlotError(f"{folder}: expected one AC point at {MAINS_HZ:g} Hz")
    gains = (abs(complex(ac[0][1], ac[0][2])), abs(complex(ac[0][3], ac[0][4])))
    rows = columns(os.path.join(folder, "pickup_wave.txt"), 4)
    start = rows[-1][0] - 1 / MAINS_HZ
    rows = [r for r in rows if r[0] >= start - 1e-9]
    if len(rows) < 100:
        raise PlotError(f"{folder}: too few points in the last period")
    out = {}
    for ch in (0, 1):
        vod = [r[2 + ch] / gains[ch] * 1e6 for r in rows]
        mean = sum(vod) / len(vod)
        out[ch] = [v - mean for v in vod]
    return gains, [(r[0] - start) * 1e3 for r in rows], out


def plot_pickup(spec: str, out: str, caption: str, corner: str = "typical") -> None:
    runs = runs_of(os.path.join(spec, "pickup"), corner)
    fig, axes = plt.subplots(2, 1, figsize=(7.2, 5.2), dpi=100, sharex=True)
    titles = (f"Step code at reset ({STEP_RESET_CODE})", "Step code picked by the production trim")
    for ax, name, title in zip(axes, ("step_reset", "step_trimmed"), titles):
        for label, path in runs:
            _, t, vod = pickup_run(os.path.join(path, name))
            line, = ax.plot(t, vod[0], lw=1.0, label=f"{label}, channel 0")
            ax.plot(t, vod[1], "--", lw=1.0, color=line.get_color(), label=f"{label}, channel 1")
        ax.set_title(title, fontsize=9)
        ax.set_ylabel("(VOUTP - VOUTN) / G (uV)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes[1].set_xlabel("time over the last mains period (ms); VICM = 0.6 V + 0.3 V sin(2 pi 50 Hz t)")
    fig.suptitle(f"Mains pickup, 600 mVpp of 50 Hz common mode, {corner} corner, mean removed", fontsize=10)
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def corner_conditions(folder: str) -> tuple[float, float]:
    """(VDD, temperature) of a run, from its header."""
    vdd = temp = None
    with open(os.path.join(folder, "header.spice"), encoding="utf-8") as f:
        for line in f:
            if line.startswith(".param vdd="):
                vdd = float(line.split("=", 1)[1])
            elif line.startswith(".temp "):
                temp = float(line.split()[1])
    if vdd is None or temp is None:
        raise PlotError(f"{folder}: no VDD or temperature in header.spice")
    return vdd, temp


def trim_gains(folder: str) -> tuple[float, float]:
    """Each channel's lower 50 Hz gain of the two test points, at the codes picked: run a drives channel 0
    differentially, run b channel 1."""
    gains = ([], [])
    for point in (0, 1):
        a = columns(os.path.join(folder, f"ac_corner_{point}_a_s0.txt"), 5)[0]
        b = columns(os.path.join(folder, f"ac_corner_{point}_b_s0.txt"), 5)[0]
        gains[0].append(abs(complex(a[1], a[2])))
        gains[1].append(abs(complex(b[3], b[4])))
    return min(gains[0]), min(gains[1])


def step_readings(folder: str, ch: int) -> tuple[int, int, list[tuple[float, float]]]:
    """(CM code, step code, [(VICM, VOUTP - VOUTN)]) of the production readings at the picked CM code and the
    step reset code, at 27 C and 1.2 V, from the trim bench's table."""
    picked = [line for line in printed(os.path.join(folder, "command.log"), f"trim: channel {ch}: step code ")]
    if len(picked) != 1:
        raise PlotError(f"{folder}: no step code of channel {ch} in command.log")
    words = picked[0].split()
    step, cm = int(words[5]), int(words[words.index("at") + 2].rstrip(","))
    rows = []
    with open(os.path.join(folder, "trim_readings_sparse.txt"), encoding="utf-8") as f:
        for line in f:
            cols = line.split()
            if line.startswith("#") or len(cols) != 6:
                continue
            if int(cols[0]) == ch and int(cols[1]) == cm and int(cols[2]) == STEP_RESET_CODE:
                rows.append((float(cols[3]), float(cols[4]) - float(cols[5])))
    if len(rows) < 5:
        raise PlotError(f"{folder}: no readings of channel {ch} at code {cm}, step code {STEP_RESET_CODE}")
    return cm, step, sorted(rows)


def plot_handover(spec: str, out: str, caption: str, corner: str) -> None:
    runs = runs_of(os.path.join(spec, "trim"), corner)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.6, 5.6), dpi=100, sharex=True)
    for label, path in runs:
        vdd, temp = corner_conditions(path)
        gains = trim_gains(path)
        phases = [("handover_corner.txt", "-", f", {temp:g} C")]
        if os.path.exists(os.path.join(path, "handover_hot.txt")):
            phases.append(("handover_hot.txt", ":", ", 70 C"))
        for ch in (0, 1):
            cm, step, before = step_readings(path, ch)
            g = gains[ch]
            ref = [d for v, d in before if abs(v - 0.6) < 1e-6]
            before = [(v, (d - ref[0]) / g * 1e6) for v, d in before if 0.3 - 1e-6 <= v <= TRIM_VDD - 0.3 + 1e-6]
            line, = top.plot([r[0] for r in before], [r[1] for r in before], "o--", ms=3, lw=0.8,
                             label=f"{label} ch {ch}, codes {cm}/{STEP_RESET_CODE}, 27 C")
            colour = line.get_color()
            for name, style, note in phases:
                rows = columns(os.path.join(path, name), 5)
                v = [r[0] for r in rows]
                d = [(r[1 + 2 * ch] - r[2 + 2 * ch]) / g * 1e6 for r in rows]
                mid = min(range(len(v)), key=lambda i: abs(v[i] - 0.6))
                top.plot(v, [x - d[mid] for x in d], style, lw=1.0, color=colour,
                         label=f"{label} ch {ch}, codes {cm}/{step}{note}")
                slope_v = [(a + b) / 2 for a, b in zip(v, v[1:])]
                cmrr = [200.0 if y == x else 20 * math.log10(1e6 / abs((y - x) / (b - a)))
                        for a, b, x, y in zip(v, v[1:], d, d[1:])]
                bottom.plot(slope_v, cmrr, style, lw=1.0, color=colour)
    top.set_ylabel("(VOUTP - VOUTN) / G (uV),\nfrom its value at VICM 0.6 V")
    top.set_title(f"Hand-over error and CMRR against VICM, {corner} corner", fontsize=10)
    top.legend(fontsize=5, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top.grid(True, alpha=0.3)
    bottom.axhline(66.0, color="k", lw=0.8, alpha=0.6)
    bottom.text(0.005, 67.0, "66 dB", fontsize=7, transform=bottom.get_yaxis_transform())
    bottom.set_ylabel("hand-over CMRR (dB)")
    bottom.set_xlabel("input common mode VICM (V)")
    bottom.set_ylim(40, 140)
    bottom.grid(True, alpha=0.3)
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def main(argv: list[str]) -> int:
    if len(argv) >= 2 and argv[1] in ("pickup", "handover"):
        return main_extra(argv)
    if len(argv) != 4:
        print("usage: doc/plots.py RUN_SPEC_DIR OUT_DIR 'run description'")
        return 2
    spec, out_dir, run = argv[1], argv[2], argv[3]
    try:
        plot_gm(spec, os.path.join(out_dir, "gm_vs_vicm.png"),
                f"{run}; gm_sweep bench; every leaf extracted")
        plot_cm(spec, os.path.join(out_dir, "cm_vs_vicm.png"),
                f"{run}; trim bench, typical corner; every leaf extracted")
        plot_transfer(spec, os.path.join(out_dir, "overload_transfer.png"),
                      f"{run}; overload bench; every leaf extracted")
        plot_model(spec, os.path.join(out_dir, "model_overload.png"),
                   f"{run}; model bench, typical corner; every leaf extracted")
    except (OSError, ValueError, PlotError) as err:
        print(f"ERROR: plots: {err}")
        return 1
    return 0


def main_extra(argv: list[str]) -> int:
    if not (argv[1] == "pickup" and len(argv) in (5, 6) or argv[1] == "handover" and len(argv) == 6):
        print("usage: doc/plots.py pickup RUN_SPEC_DIR OUT_DIR 'run description' [CORNER]\n"
              "       doc/plots.py handover RUN_SPEC_DIR OUT_DIR 'run description' CORNER")
        return 2
    spec, out_dir, run = argv[2], argv[3], argv[4]
    try:
        if argv[1] == "pickup":
            corner = argv[5] if len(argv) == 6 else "typical"
            plot_pickup(spec, os.path.join(out_dir, "pickup.png" if corner == "typical" else f"pickup_{corner}.png"),
                        f"{run}; pickup bench; every leaf extracted", corner)
        else:
            corner = argv[5]
            plot_handover(spec, os.path.join(out_dir, f"handover_{corner}.png"),
                          f"{run}; trim bench; every leaf extracted\ndashed with points: the production"
                          " readings at step code 32 (27 C, 1.2 V); lines: the fine sweep at the codes picked, at"
                          " the corner", corner)
    except (OSError, ValueError, IndexError, PlotError) as err:
        print(f"ERROR: plots: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
