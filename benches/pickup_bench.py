#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# pickup_bench.py  Production trim, then mains pickup before and after the step trim
# ----------------------------------------------------------------------------------------------------------------
"""Command bench "pickup": the production trim (benches/trim.sp) at 27 C and 1.2 V, then benches/pickup.sp at
the corner, once at the step reset code and once at the step codes picked. `pickup_bench.py --next RUN_DIR` is
the trim session's call for its next job."""

from __future__ import annotations

import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from quarail import pickup, trim  # noqa: E402
from quarail import trim_procedure as procedure  # noqa: E402
from quarail.session import OP_METHODS, BenchError, op_failed, op_order, run_env  # noqa: E402

PICKUP_DECK = os.path.join(ROOT, "benches", "pickup.sp")
CHANNELS    = procedure.CHANNELS
RUNS        = ("step_reset", "step_trimmed")


def pickup_session(header: str, netlist: str, corner: str, codes: dict, op_method: str) -> str:
    """benches/pickup.sp at the corner; the codes follow the deck, whose own .param lines they override."""
    return "\n".join([
        f"* Quarail pickup bench, corner {corner} (benches/pickup.sp, written by benches/pickup_bench.py)",
        f".include {header}",
        f".include {netlist}",
        ".control",
        *OP_METHODS[op_method],
        ".endc",
        f".include {PICKUP_DECK}",
        ".param " + " ".join(f"code{ch}={codes[ch][0]} step{ch}={codes[ch][1]}" for ch in CHANNELS),
        ".end",
        "",
    ])


def run_session(folder: str, name: str, write, process: str, done: str) -> tuple[str, str]:
    """One ngspice session, again with the next operating-point order if one failed: (log, op method)."""
    for op_method in op_order(process):
        if name == "trim":
            procedure.clear_outputs(folder)
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w", encoding="utf-8") as f:
            f.write(write(op_method))
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        with open(os.path.join(folder, f"{name}_{op_method}.log"), "w", encoding="utf-8") as f:
            f.write(log)
        if not op_failed(log):
            break
        print(f"pickup: an operating point failed in the {name} session with op method '{op_method}'; it runs"
              " again, whole, with the next")
    bad = procedure.bad_lines(log)
    if proc.returncode != 0 or bad or done not in log:
        detail = "; ".join(bad[:5]) or "no completion line"
        raise BenchError(f"the {name} session failed (exit {proc.returncode}): {detail}")
    return log, op_method


def next_step(run_dir: str) -> int:
    """The trim bench's production readings (CM code, then step code); no corner phase follows them."""
    run = run_env("pickup")
    job = procedure.next_job(run_dir, run.vdd, run.temp, False, False)
    if job.kind != procedure.SPARSE:
        job = procedure.Job(0, run.temp, run.vdd, codes={})
    path = os.path.join(run_dir, procedure.JOB_FILE)
    if os.path.exists(path):
        os.remove(path)
    procedure.write_job(path, job.vectors())
    return 0


def trim_readings(run_dir: str, ch: int, cm: int, step: int) -> list:
    plan = trim.SPARSE_VICM if step == trim.STEP_RESET_CODE else trim.STEP_VICM
    return procedure.read_plan(os.path.join(run_dir, f"trimsp_{ch}_c{cm}_s{step}.txt"), plan)


def main() -> int:
    t0 = time.monotonic()
    run = run_env("pickup")
    run_dir, corner = run.dir, run.corner
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal run)"

    # production trim at 27 C, 1.2 V
    _, trim_op = run_session(run_dir, "trim", lambda m: procedure.session_deck(
        f"Quarail pickup bench, production trim, corner {corner} (benches/trim.sp, written by benches/pickup_bench.py)",
        run.header, run.netlist, run.ibias, m, __file__),
                             run.process, "trim_bench: session complete")
    try:
        picks = {ch: procedure.production(run_dir, ch) for ch in CHANNELS}
    except procedure.NeedSweep as need:
        raise BenchError(f"the trim session stopped before the procedure finished: {need}") from None
    t_trim = time.monotonic() - t0

    # mains pickup at the step reset code, then at the step codes picked
    found, witness = {}, {}
    for name in RUNS:
        folder = os.path.join(run_dir, name)
        os.makedirs(folder, exist_ok=True)
        for old in (pickup.AC_FILE, pickup.WAVE_FILE, pickup.WITNESS_FILE):
            if os.path.exists(os.path.join(folder, old)):
                os.remove(os.path.join(folder, old))
        codes = {ch: (picks[ch][0].code, trim.STEP_RESET_CODE if name == "step_reset" else picks[ch][1].code)
                 for ch in CHANNELS}
        log, _ = run_session(folder, "pickup",
                             lambda m, c=codes: pickup_session(run.header, run.netlist, corner, c, m),
                             run.process, "pickup: session complete")
        expect = f"pickup: codes {codes[0][0]} {codes[1][0]}, step codes {codes[0][1]} {codes[1][1]}"
        if expect not in log:
            raise BenchError(f"the {name} session did not run at the codes set ({expect!r} not in its log)")
        found[name] = pickup.figures(folder)
        witness[name] = pickup.check_witness(
            pickup.read_witness(folder), {ch: trim_readings(run_dir, ch, *codes[ch]) for ch in CHANNELS})

    # report
    t_all = time.monotonic() - t0
    cpu = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    print(f"pickup: corner {corner} (process {run.process}, {run.temp:g} C, VDD {run.vdd:g} V, seed {seed});"
          f" trim session (op method '{trim_op}') {t_trim:.1f} s, {t_all:.1f} s in all, {cpu:.1f} s of CPU"
          " (user + sys)")
    print("pickup: the pickup sessions read within "
          + " and ".join(f"{witness[n] * 1e6:.1f} uV" for n in RUNS)
          + f" of the trim readings at the same codes, {trim.TRIM_TEMP_C:g} C and {trim.TRIM_VDD:g} V (VICM"
          f" {pickup.WITNESS_VICM[0]:g} and {pickup.WITNESS_VICM[1]:g} V)")
    for ch in CHANNELS:
        cm, step = picks[ch]
        before, after = found["step_reset"][ch], found["step_trimmed"][ch]
        print(f"pickup: channel {ch}: CM code {cm.code}, step code {step.code} (picked at {trim.TRIM_TEMP_C:g} C,"
              f" {trim.TRIM_VDD:g} V); gain {after['gain']:.4f} V/V at 50 Hz, VICM 0.6 V")
        print(f"pickup: channel {ch}: 600 mVpp of 50 Hz common mode about 0.6 V gives {before['uvpp']:.2f} uVpp"
              f" at the input with the step code at {trim.STEP_RESET_CODE}, {after['uvpp']:.2f} uVpp at step code"
              f" {step.code}")
        print(f"pickup_step_reset_uvpp = {before['uvpp']:.4f}")
        print(f"pickup_uvpp = {after['uvpp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(procedure.command("pickup", "pickup bench", main, next_step))
