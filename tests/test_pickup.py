# ------------------------------------------------------------------------------------------------------------
# test_pickup.py  Tests of the mains pickup figures
# ------------------------------------------------------------------------------------------------------------

import math
import os
import sys

import pytest

from quarail import measure, pickup
from quarail.session import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 0.02


def sampled(f, t_end=0.05, step=50e-6, offset=0.0):
    n = int(round(t_end / step))
    t = [offset + k * step for k in range(n + 1)]
    t[-1] = t_end
    return t, [f(x) for x in t]


def sine(amplitude, dc=0.0, phase=0.0):
    return lambda x: dc + amplitude * math.sin(2 * math.pi * 50 * x + phase)


# ============================================================================================================
# Peak-to-peak over the last whole period
# ============================================================================================================

def test_pp_of_a_sine_is_twice_its_amplitude_not_its_offset():
    t, y = sampled(sine(0.5e-3, dc=0.6))
    assert pickup.whole_period_pp(t, y, PERIOD) == pytest.approx(1.0e-3, rel=1e-4)


def test_pp_reads_one_period_of_a_ramp():
    # 1 V/s: one period reads 20 mV; two would read 40 mV, the whole record 50 mV
    t, y = sampled(lambda x: x)
    assert pickup.whole_period_pp(t, y, PERIOD) == pytest.approx(0.020, rel=1e-9)


def test_pp_interpolates_the_period_edges():
    # no time point at 30 ms: the edge value comes from the points beside it
    t, y = sampled(lambda x: -2.0 * x, step=37e-6)
    assert all(abs(x - 0.03) > 1e-6 for x in t)
    assert pickup.whole_period_pp(t, y, PERIOD) == pytest.approx(0.040, rel=1e-9)


def test_pp_reads_the_last_period_only():
    # 2 mVpp before 30 ms, 1 mVpp after it
    t, y = sampled(lambda x: (1e-3 if x < 0.03 else 0.5e-3) * math.sin(2 * math.pi * 50 * x))
    assert pickup.whole_period_pp(t, y, PERIOD) == pytest.approx(1.0e-3, rel=1e-4)
    assert pickup.whole_period_pp(t, y, PERIOD, end=0.03) == pytest.approx(2.0e-3, rel=1e-4)


@pytest.mark.parametrize("spike", [+0.3e-3, -0.3e-3])
def test_pp_finds_a_lone_peak_of_either_sign(spike):
    # one point at 41 ms moved by the spike; the sine's opposite peak is the other extreme
    t, y = sampled(lambda x: 0.1e-3 * math.sin(2 * math.pi * 50 * x) + (spike if abs(x - 0.041) < 1e-6 else 0.0))
    at_spike = spike + 0.1e-3 * math.sin(2 * math.pi * 50 * 0.041)
    assert pickup.whole_period_pp(t, y, PERIOD) == pytest.approx(0.1e-3 + abs(at_spike), rel=1e-6)


@pytest.mark.parametrize("case", ["short", "gap", "falling", "mismatch", "nan", "none", "text", "period"])
def test_pp_bad_input_raises(case):
    t, y = sampled(sine(1e-3))
    period = PERIOD
    if case == "short":
        t, y = sampled(sine(1e-3), t_end=0.015)
    elif case == "gap":
        t, y = t[:700] + t[705:], y[:700] + y[705:]
    elif case == "falling":
        t[800], t[801] = t[801], t[800]
    elif case == "mismatch":
        y = y[:-1]
    elif case == "nan":
        y[900] = math.nan
    elif case == "none":
        y = None
    elif case == "text":
        y[900] = "0.1"
    elif case == "period":
        period = -PERIOD
    with pytest.raises(measure.MeasureError):
        pickup.whole_period_pp(t, y, period)


# ============================================================================================================
# Input-referred figure
# ============================================================================================================

@pytest.mark.parametrize("gain, uv", [(10.0, 100.0), (complex(-10.0, 0.0), 100.0), (complex(6.0, 8.0), 100.0),
                                      (5.0, 200.0)])
def test_input_referred_known_answer(gain, uv):
    assert pickup.input_referred_uv(1e-3, gain) == pytest.approx(uv, rel=1e-12)


@pytest.mark.parametrize("pp, gain", [(1e-3, 0.0), (-1e-3, 10.0), (math.nan, 10.0), (1e-3, None), (1e-3, "10")])
def test_input_referred_bad_input_raises(pp, gain):
    with pytest.raises(measure.MeasureError):
        pickup.input_referred_uv(pp, gain)


# ============================================================================================================
# One run's files
# ============================================================================================================

def write_run(folder, gains=(10.0, complex(-10.0, 0.0)), waves=(sine(0.5e-3), sine(1.0e-3, dc=-0.02)),
              freq=50.0):
    with open(os.path.join(folder, pickup.AC_FILE), "w") as f:
        f.write(" frequency a_out0 a_out0 a_out1 a_out1\n")
        g0, g1 = (complex(g) for g in gains)
        f.write(f" {freq:.10e} {g0.real:.10e} {g0.imag:.10e} {g1.real:.10e} {g1.imag:.10e}\n")
    t, _ = sampled(lambda x: 0.0)
    with open(os.path.join(folder, pickup.WAVE_FILE), "w") as f:
        f.write(" time vicm vod0 vod1\n")
        for x in t:
            f.write(f" {x:.10e} {0.6 + 0.3 * math.sin(2 * math.pi * 50 * x):.10e} {waves[0](x):.10e}"
                    f" {waves[1](x):.10e}\n")


def test_figures_known_answer_each_channel(tmp_path):
    # channel 0: 1 mVpp over 10 V/V; channel 1: 2 mVpp over -10 V/V, so a swap of channels or of gains shows
    write_run(str(tmp_path))
    found = pickup.figures(str(tmp_path))
    assert found[0]["uvpp"] == pytest.approx(100.0, rel=1e-4)
    assert found[1]["uvpp"] == pytest.approx(200.0, rel=1e-4)
    assert found[1]["gain"] == pytest.approx(10.0, rel=1e-12)


def test_figures_channels_in_the_other_order(tmp_path):
    write_run(str(tmp_path), gains=(complex(-10.0, 0.0), 5.0), waves=(sine(1.0e-3), sine(0.5e-3)))
    found = pickup.figures(str(tmp_path))
    assert found[0]["uvpp"] == pytest.approx(200.0, rel=1e-4)
    assert found[1]["uvpp"] == pytest.approx(200.0, rel=1e-4)


def test_figures_unsettled_channel_raises(tmp_path):
    write_run(str(tmp_path), waves=(sine(0.5e-3), lambda x: (2e-3 if x < 0.03 else 1e-3) * math.sin(2 * math.pi * 50 * x)))
    with pytest.raises(pickup.PickupError, match="channel 1 has not settled"):
        pickup.figures(str(tmp_path))


def test_figures_ac_at_another_frequency_raises(tmp_path):
    write_run(str(tmp_path), freq=60.0)
    with pytest.raises(pickup.PickupError):
        pickup.figures(str(tmp_path))


@pytest.mark.parametrize("name", [pickup.AC_FILE, pickup.WAVE_FILE])
def test_figures_missing_file_raises(tmp_path, name):
    write_run(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), name))
    with pytest.raises(BenchError, match="missing"):
        pickup.figures(str(tmp_path))


@pytest.mark.parametrize("name, bad", [(pickup.WAVE_FILE, " 3.0e-02 0.6 1e-4\n"), (pickup.WAVE_FILE, " 3.0e-02 0.6 1e-4 x\n"),
                                       (pickup.AC_FILE, " 5.0e+01 10 0 10\n")])
def test_figures_garbled_line_raises(tmp_path, name, bad):
    write_run(str(tmp_path))
    path = os.path.join(str(tmp_path), name)
    lines = open(path).readlines()
    lines.insert(2, bad)
    open(path, "w").writelines(lines)
    with pytest.raises(BenchError):
        pickup.figures(str(tmp_path))


def test_main_prints_each_channel_and_fails_on_a_missing_run(tmp_path, capsys):
    write_run(str(tmp_path))
    assert pickup.main(["pickup", str(tmp_path)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("pickup_uvpp = ")]
    assert [float(line.split("=")[1]) for line in printed] == pytest.approx([100.0, 200.0], rel=1e-4)
    assert pickup.main(["pickup", str(tmp_path / "none")]) == 1


# ============================================================================================================
# Witness against the trim readings
# ============================================================================================================

READINGS = {0: [(0.3, 0.612, 0.611), (0.6, 0.600, 0.600), (0.9, 0.605, 0.603)],
            1: [(0.3, 0.598, 0.601), (0.6, 0.600, 0.600), (0.9, 0.596, 0.604)]}


def witness(shift=0.0, where=(0, 0.9, 2)):
    rows = [[0.3, 0.612, 0.611, 0.598, 0.601], [0.9, 0.605, 0.603, 0.596, 0.604]]
    ch, v, k = where
    rows[0 if v == 0.3 else 1][1 + 2 * ch + (k - 1)] += shift
    return rows


def test_witness_same_part_reads_its_largest_difference():
    assert pickup.check_witness(witness(50e-6), READINGS) == pytest.approx(50e-6, abs=1e-12)
    assert pickup.check_witness(witness(-80e-6, (1, 0.3, 1)), READINGS) == pytest.approx(80e-6, abs=1e-12)


@pytest.mark.parametrize("where", [(0, 0.3, 1), (0, 0.9, 2), (1, 0.3, 2), (1, 0.9, 1)])
def test_witness_another_part_raises(where):
    with pytest.raises(pickup.PickupError, match="not the same part"):
        pickup.check_witness(witness(-1e-3, where), READINGS)


def test_witness_missing_point_raises():
    with pytest.raises(pickup.PickupError):
        pickup.check_witness(witness()[:1], READINGS)
    with pytest.raises(pickup.PickupError):
        pickup.check_witness(witness(), {0: READINGS[0], 1: READINGS[1][:2]})


# ============================================================================================================
# The bench's session
# ============================================================================================================

def test_session_sets_the_codes_after_the_deck():
    # ngspice keeps the last .param of a name, so the codes must follow the deck's defaults
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import pickup_bench
    text = pickup_bench.pickup_session("h.spice", "n.spice", "typical", {0: (9, 41), 1: (10, 27)}, "default")
    lines = text.splitlines()
    deck = lines.index(f".include {pickup_bench.PICKUP_DECK}")
    assert lines[deck + 1] == ".param code0=9 step0=41 code1=10 step1=27"
