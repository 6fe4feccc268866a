# ------------------------------------------------------------------------------------------------------------
# trim_procedure.py  The trim bench's jobs, readers and corner figures
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass

from quarail import measure, trim
from quarail.session import OP_FAILED, OP_METHODS, BenchError, number, sweep_spec

CHANNELS   = (0, 1)
HOT_TEMP   = 70.0         # the top of the rows' temperature range, added at the slow corner
AC_MARGIN  = 0.3          # CMRR and the hand-over span: VICM 0.3 V to VDD - 0.3 V
HAND_STEP  = 0.01         # the hand-over sweep's step
THERMO_V   = 0.1          # across the thermometer resistor
JOB_FILE   = "trim_job.raw"
SPARSE, FINE, CORNER = 1, 2, 3

# Points of the deck's plan index (benches/trim.sp, bplan). Those not read are added where the plan steps by more
# than STEP_V: the 0.2 V steps at the ends made ngspice fall back to source stepping within the sweep.
STEP_V = 0.1
WITNESS_VICM = trim.TRIM_VDD / 2


def plan_points() -> list[tuple[float, int | None]]:
    """(VICM, step of the plan or None for a point not read) of one sweep of the plan's index."""
    out = []
    for i, v in enumerate(trim.SPARSE_VICM):
        if out:
            last = out[-1][0]
            n = math.ceil((v - last) / STEP_V - 1e-9)
            out += [(last + (v - last) * k / n, None) for k in range(1, n)]
        out.append((v, i))
    return out


# ============================================================================================================
# Reading what the session wrote
# ============================================================================================================

def read_columns(path: str, columns: int) -> list[list[float]]:
    """Rows of a wrdata file (header line skipped), each with exactly `columns` numbers."""
    name = os.path.basename(path)
    if not os.path.exists(path):
        raise BenchError(f"{name} is missing: the simulation did not write it")
    rows = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, 1):
            cols = line.split()
            if not cols or (n == 1 and not _numeric(cols[0])):
                continue
            if len(cols) != columns:
                raise BenchError(f"{name}:{n}: {len(cols)} columns, expected {columns}")
            rows.append([number(c, f"{name}:{n}") for c in cols])
    if not rows:
        raise BenchError(f"{name} holds no data")
    return rows


def _numeric(text: str) -> bool:
    try:
        float(text)
        return True
    except ValueError:
        return False


def read_sweep(path: str, points: int, columns: int) -> list[list[float]]:
    rows = read_columns(path, columns)
    if len(rows) != points:
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} VICM steps, expected {points}")
    return rows


def read_ac(path: str) -> tuple[complex, complex]:
    """Both channels' VOUTP - VOUTN of one 50 Hz AC run."""
    rows = read_columns(path, 5)  # frequency, then real and imaginary of each channel
    if len(rows) != 1 or abs(rows[0][0] - 50.0) > 1e-6:
        raise BenchError(f"{os.path.basename(path)}: expected one point at 50 Hz")
    return complex(rows[0][1], rows[0][2]), complex(rows[0][3], rows[0][4])


def read_witness(path: str, row: int = 0) -> tuple[float, float, float]:
    """(thermometer resistance, VDD, IBIAS pin) of one row."""
    rows = read_columns(path, 4)
    if row >= len(rows):
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} rows, no row {row}")
    return rows[row][1], rows[row][2], rows[row][3]


def hand_row(vdd: float) -> int:
    """The hand-over sweep's point at mid-rail, where a corner phase's witness is read."""
    return round((vdd / 2 - AC_MARGIN) / HAND_STEP)


def cm_row(vdd: float) -> int:
    """The corner CM sweep's point at mid-rail (the lower of the two nearest where none lies there), the corner
    phase's witness where no hand-over sweep runs."""
    _, _, _, n = sweep_spec(vdd)
    return (n - 1) // 2


def witness_row() -> int:
    """The plan sweep's point at mid-rail."""
    for i, (v, _) in enumerate(plan_points()):
        if abs(v - WITNESS_VICM) < 1e-9:
            return i
    raise BenchError(f"the production plan has no point at {WITNESS_VICM} V")


def read_plan(path: str, plan: tuple) -> list[tuple]:
    """(vicm, voutp, voutn) at each VICM of `plan`, from a sweep of the plan's index."""
    points = plan_points()
    rows = read_columns(path, 4)
    if len(rows) != len(points):
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} points, expected {len(points)}")
    for i, row in enumerate(rows):
        if abs(row[0] - i) > 1e-6:
            raise BenchError(f"{os.path.basename(path)}: point {i} has index {row[0]}, expected {i}")
    wanted = [i for i, (v, _) in enumerate(points) if any(abs(v - p) < 1e-9 for p in plan)]
    return [tuple(rows[i][1:]) for i in wanted]


class NeedSweep(Exception):
    """The procedure asked for a sweep that the session has not run yet."""

    def __init__(self, cm: int, step: int = trim.STEP_RESET_CODE):
        super().__init__(f"code {cm}, step code {step} not swept yet")
        self.cm, self.step = cm, step


def cm_reader(run_dir: str, ch: int, plan: int):
    """One channel's CM sweeps written so far (step code at reset): the production plan, or 25 mV steps."""
    _, _, _, n_trim = sweep_spec(trim.TRIM_VDD)

    def reader(code: int):
        name = (f"trimsp_{ch}_c{code}_s{trim.STEP_RESET_CODE}.txt" if plan == SPARSE
                else f"trim27_{ch}_c{code}.txt")
        path = os.path.join(run_dir, name)
        if not os.path.exists(path):
            raise NeedSweep(code)
        if plan == SPARSE:
            return read_plan(path, trim.SPARSE_VICM)
        return [tuple(r) for r in read_sweep(path, n_trim, 3)]
    return reader


def step_reader(run_dir: str, ch: int, cm: int):
    """One channel's step-code sweeps at its CM code, the step plan's points."""
    def reader(step: int):
        path = os.path.join(run_dir, f"trimsp_{ch}_c{cm}_s{step}.txt")
        if not os.path.exists(path):
            raise NeedSweep(cm, step)
        return read_plan(path, trim.STEP_VICM)
    return reader


# ============================================================================================================
# The procedure on one channel
# ============================================================================================================

@dataclass
class Picks:
    """One channel's production picks and, on a nominal run, the exhaustive CM search."""

    cm:        trim.TrimResult
    step:      trim.StepResult
    reference: trim.TrimResult | None = None


def production(run_dir: str, ch: int) -> tuple[trim.TrimResult, trim.StepResult]:
    """The CM code by the production search, then the step code at it."""
    cm = trim.trim_part(cm_reader(run_dir, ch, SPARSE), vref=trim.TRIM_VDD / 2)
    step = trim.trim_step(step_reader(run_dir, ch, cm.code), trim.reset_readings(cm), vref=trim.TRIM_VDD / 2)
    return cm, step


def reference(run_dir: str, ch: int) -> trim.TrimResult:
    return trim.trim_part(cm_reader(run_dir, ch, FINE), search="exhaustive", vref=trim.TRIM_VDD / 2)


def picks(run_dir: str, nominal: bool) -> dict:
    out = {}
    for ch in CHANNELS:
        cm, step = production(run_dir, ch)
        out[ch] = Picks(cm, step, reference(run_dir, ch) if nominal else None)
    return out


# ============================================================================================================
# Jobs for the session
# ============================================================================================================

@dataclass
class Job:
    kind:    int
    temp:    float
    vdd:     float
    codes:   dict                                  # channel -> (CM code, step code)
    read:    tuple = ()                            # channels whose outputs the job writes
    codeset: int = 0                               # 0 the codes picked, 1 the reset codes
    phase:   int = 0                               # 0 the corner's own temperature, 1 the hot phase
    cmsweep: bool = False
    ac:      bool = False
    hand:    bool = False

    def vectors(self) -> dict:
        start, stop, step, _ = sweep_spec(self.vdd)
        out = {"kind": self.kind, "temp": self.temp, "vdd": self.vdd, "set": self.codeset, "phase": self.phase,
               "cmsweep": int(self.cmsweep), "ac": int(self.ac), "hand": int(self.hand), "fstart": start,
               "fstop": stop, "fstep": step, "aclo": AC_MARGIN, "achi": self.vdd - AC_MARGIN,
               "hstop": self.vdd - AC_MARGIN + HAND_STEP / 1000}
        for ch in CHANNELS:
            cm, st = self.codes.get(ch, (trim.RESET_CODE, trim.STEP_RESET_CODE))
            out.update({f"cm{ch}": cm, f"step{ch}": st, f"read{ch}": int(ch in self.read)})
        return out


def write_job(path: str, vectors: dict) -> None:
    """The job as an ngspice raw file of one point, each vector named j_NAME."""
    names = "".join(f"\t{i}\tj_{k}\tnotype\n" for i, k in enumerate(vectors))
    values = "".join(f"\t{v:.10g}\n" for v in vectors.values()).replace("\t", " 0\t", 1)
    with open(path, "w", encoding="utf-8") as f:
        f.write(f"Title: trim job\nDate: -\nPlotname: trim job\nFlags: real\nNo. Variables: {len(vectors)}\n"
                f"No. Points: 1\nVariables:\n{names}Values:\n{values}")


def next_job(run_dir: str, vdd: float, temp: float, hot: bool, nominal: bool) -> Job:
    """The session's next job: the production readings of both channels (CM code, then step code), on a nominal
    run the exhaustive CM search's, then the corner phases. PartFailed or ReadingError leave no job."""
    trim_at = (trim.TRIM_TEMP_C, trim.TRIM_VDD)
    want, picked = {}, {}
    for ch in CHANNELS:
        try:
            cm, step = production(run_dir, ch)
            picked[ch] = (cm.code, step.code)
        except NeedSweep as need:
            want[ch] = (need.cm, need.step)
    if want:
        return Job(SPARSE, *trim_at, codes=want, read=tuple(want))
    if nominal:
        for ch in CHANNELS:
            try:
                reference(run_dir, ch)
            except NeedSweep as need:
                want[ch] = (need.cm, trim.STEP_RESET_CODE)
        if want:
            return Job(FINE, *trim_at, codes=want, read=tuple(want))
    done = lambda name: os.path.exists(os.path.join(run_dir, name))  # noqa: E731
    full = full_corner(hot, nominal)
    if not done("corner_s0.txt"):
        return Job(CORNER, temp, vdd, codes=picked, codeset=0, cmsweep=True, ac=full, hand=full)
    if nominal and not done("corner_s1.txt"):
        return Job(CORNER, temp, vdd, codes={}, codeset=1, cmsweep=True, ac=True)
    if hot and not done("handover_hot.txt"):
        return Job(CORNER, HOT_TEMP, vdd, codes=picked, codeset=0, phase=1, ac=True, hand=True)
    return Job(0, temp, vdd, codes={})


def full_corner(hot: bool, nominal: bool) -> bool:
    """Whether the corner phase runs the 50 Hz AC runs and the hand-over sweep besides the CM sweep.

    A mismatch sample at a corner without the hot phase (typical) is judged on its CM shift alone, so it skips
    both and saves five operating points."""
    return nominal or hot


def next_step(run_dir: str, vdd: float, temp: float, hot: bool, nominal: bool) -> None:
    path = os.path.join(run_dir, JOB_FILE)
    if os.path.exists(path):
        os.remove(path)
    write_job(path, next_job(run_dir, vdd, temp, hot, nominal).vectors())


def clear_outputs(run_dir: str) -> None:
    """Remove what an earlier session of this run wrote, so that nothing stale is read."""
    for name in os.listdir(run_dir):
        if name == JOB_FILE or (name.endswith(".txt") and name.startswith(
                ("trim27_", "trimsp_", "corner_", "ac_", "witness_", "handover_"))):
            os.remove(os.path.join(run_dir, name))


def write_table(run_dir: str, corner: str, seed: str) -> None:
    """Every trim reading taken, in the form a tester's file has: the production procedure's (CM code, step code)
    and the reference's 25 mV sweeps."""
    with open(os.path.join(run_dir, "trim_readings_sparse.txt"), "w", encoding="utf-8") as f:
        f.write(f"# channel code step vicm voutp voutn (V) at {trim.TRIM_TEMP_C:g} C, {trim.TRIM_VDD:g} V;"
                f" corner {corner}, seed {seed}\n")
        for name in sorted(os.listdir(run_dir)):
            if name.startswith("trimsp_"):
                ch, code, step = (int(x[1:]) if x[0] in "cs" else int(x) for x in name[7:-4].split("_"))
                plan = trim.SPARSE_VICM if step == trim.STEP_RESET_CODE else trim.STEP_VICM
                for v, p, n in read_plan(os.path.join(run_dir, name), plan):
                    f.write(f"{ch} {code} {step} {v:.6f} {p:.9f} {n:.9f}\n")
    with open(os.path.join(run_dir, "trim_readings.txt"), "w", encoding="utf-8") as f:
        f.write(f"# channel code vicm voutp voutn (V) at {trim.TRIM_TEMP_C:g} C, {trim.TRIM_VDD:g} V; corner"
                f" {corner}, seed {seed}\n")
        for ch in CHANNELS:
            reader = cm_reader(run_dir, ch, FINE)
            for code in trim.CODES:
                try:
                    for v, p, n in reader(code):
                        f.write(f"{ch} {code} {v:.6f} {p:.9f} {n:.9f}\n")
                except NeedSweep:
                    continue


# ============================================================================================================
# Corner figures
# ============================================================================================================

def corner_figures(run_dir: str, codeset: int, vdd: float, phases: list[str], full: bool = True) -> dict:
    """Each channel's output CM shift (mV), and where the phases ran in full its CMRR, gain and input offset at
    both test points, and at the codes picked the hand-over figures, for each phase."""
    _, _, _, n_corner = sweep_spec(vdd)
    sweep = read_sweep(os.path.join(run_dir, f"corner_s{codeset}.txt"), n_corner, 5)
    vicm = [row[0] for row in sweep]
    points = ((0, AC_MARGIN), (1, vdd - AC_MARGIN))
    figures = {}
    for ch in CHANNELS:
        voutp = [row[1 + 2 * ch] for row in sweep]
        voutn = [row[2 + 2 * ch] for row in sweep]
        out = {"shift_mv": measure.cm_shift(voutp, voutn) * 1e3, "cmrr": {}, "offset_uv": {}, "gain": {},
               "hand_pp_uv": [], "hand_cmrr": []}
        figures[ch] = out
        if not full:
            continue
        for point, at in points:
            found = []
            for phase in phases:
                a_dm, a_cm = _ac_gains(run_dir, phase, point, codeset, ch)
                found.append(measure.cmrr_db(a_dm, a_cm))
                out["gain"].setdefault(phase, {})[point] = abs(a_dm)
                if phase == "corner":
                    out["offset_uv"][point] = measure.input_offset(vicm, voutp, voutn, a_dm, at) * 1e6
            out["cmrr"][point] = (found, measure.worst(found, "min"))
        if codeset == 0:
            for phase in phases:
                # the lower of the phase's two gains: the larger input-referred figure
                g = min(out["gain"][phase].values())
                rows = read_columns(os.path.join(run_dir, f"handover_{phase}.txt"), 5)
                v = [r[0] for r in rows]
                vod = [r[1 + 2 * ch] - r[2 + 2 * ch] for r in rows]
                span = (AC_MARGIN, vdd - AC_MARGIN)
                out["hand_pp_uv"].append(measure.handover_pp(v, vod, g, *span, max_step=1.01 * HAND_STEP) * 1e6)
                out["hand_cmrr"].append(measure.handover_cmrr(v, vod, g, *span, max_step=1.01 * HAND_STEP))
    return figures


def corner_witness(run_dir: str, vdd: float, full: bool) -> tuple[float, float, float]:
    """The corner phase's witness: from the hand-over sweep where it ran, else from the CM sweep at the picked
    codes."""
    if full:
        return read_witness(os.path.join(run_dir, "witness_corner.txt"), hand_row(vdd))
    return read_witness(os.path.join(run_dir, "witness_cm_s0.txt"), cm_row(vdd))


def _ac_gains(run_dir: str, phase: str, point: int, codeset: int, ch: int) -> tuple[complex, complex]:
    """(differential, common-mode) gain of one channel: run a drives channel 0 differentially, run b channel 1."""
    run_a = read_ac(os.path.join(run_dir, f"ac_{phase}_{point}_a_s{codeset}.txt"))
    run_b = read_ac(os.path.join(run_dir, f"ac_{phase}_{point}_b_s{codeset}.txt"))
    return (run_a[0], run_b[0]) if ch == 0 else (run_b[1], run_a[1])


# ============================================================================================================
# The session a trim-driven bench runs
# ============================================================================================================

TRIM_DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "trim.sp")


def session_deck(title: str, header: str, netlist: str, ibias: float, op_method: str, bench: str) -> str:
    """benches/trim.sp on the run's models and cells, its bias current and operating-point order; the session
    calls `bench --next .` for each next job."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".param ibias_set = {ibias:.6g}",
        ".control",
        f'set next_step = "{sys.executable} {os.path.abspath(bench)} --next ."',
        *OP_METHODS[op_method],
        ".endc",
        f".include {TRIM_DECK}",
        ".end",
        "",
    ])


def bad_lines(log: str) -> list[str]:
    """The lines of an ngspice log that make a session fail."""
    return [line for line in log.splitlines()
            if any(k in line.lower() for k in ("error", "timestep too small", "aborted", "no such vector",
                                                  "iteration limit") + OP_FAILED)]


# ============================================================================================================
# Command line of a trim-driven bench
# ============================================================================================================

def command(label: str, bench: str, main, next_step) -> int:
    """A bench whose session runs the trim: the session's call `--next RUN_DIR`, or the whole bench. A part that
    fails trim exits 3; bad readings or a failed simulation exit 2."""
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--next":
            return next_step(sys.argv[2])
        return main()
    except trim.PartFailed as e:
        message = f"{label}: the part fails trim ({type(e).__name__}): {e}"
        code = 3
    except (trim.ReadingError, measure.MeasureError, BenchError) as e:
        message = f"{bench}: {type(e).__name__}: {e}"
        code = 2
    print(message, file=sys.stderr)
    print(message)
    return code

