# ----------------------------------------------------------------------------------------------------------------
# test_logic_bench.py  Tests of the logic bench's frames and step check
# ----------------------------------------------------------------------------------------------------------------
"""The serial frames that the logic bench sends, the default lstep it reads from the model, and its check of the
step code's move of VOUTP - VOUTN: known answers, a factor of 2 and a swapped sign, and missing or garbled input."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

LSTEP = -38e-6


def sdi_bits(waves, rises):
    """The level of sdi at each rising clk edge."""
    points = waves["sdi"].points
    out = []
    for t in rises:
        level = [v for s, v in points if s <= t][-1]
        out.append(round(level))
    return out


# ---- frames ----

def test_a_frame_holds_its_bits_at_the_rising_edges():
    waves = {"clk": bench.Wave(0), "csb": bench.Wave(1), "sdi": bench.Wave(0)}
    bits = [0, 1, 1, 1, 0, 1, 1, 0, 1]
    rises = bench.frame(waves, 2e-6, bits)
    assert len(rises) == 9
    assert sdi_bits(waves, rises) == bits
    assert rises[1] - rises[0] == pytest.approx(bench.PERIOD)


def test_stimulus_reads_both_fields_back_on_six_edges_each():
    waves, rises = bench.stimulus(1, 9, 45)
    assert [len(rises["cm"]), len(rises["step"])] == [6, 6]
    assert rises["cm"][-1] < rises["step"][0]
    assert bench.data_bits(45) == [1, 0, 1, 1, 0, 1]
    assert bench.data_bits(9) == [0, 0, 1, 0, 0, 1]


# ---- default lstep of the model ----

def test_lstep_is_read_from_the_model(tmp_path):
    model = tmp_path / "m.va"
    model.write_text("    parameter real lstep      = -3.802e-05;\n")
    assert bench.model_lstep(model) == pytest.approx(-3.802e-05)
    assert bench.model_lstep(ROOT / "model" / "quarail.va") != 0


@pytest.mark.parametrize("text", ["", "    parameter real lstep = 0;\n", "    parameter real lstep = x;\n",
                                  "    parameter real lstep = 1e-5;\n    parameter real lstep = 2e-5;\n"])
def test_lstep_missing_garbled_or_zero_fails(tmp_path, text):
    model = tmp_path / "m.va"
    model.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.model_lstep(model)


# ---- step check ----

class Reader:
    """Readings whose VOUTP - VOUTN moves by `top` at the last VICM step and `bottom` at the first for the checked
    step code."""

    def __init__(self, top, bottom=0.0):
        self.channel, self.failures, self.top, self.bottom = 0, 0, top, bottom

    def fail(self, message):
        self.failures += 1

    def __call__(self, code, step=bench.STEP_RESET):
        moved = step == bench.STEP_CHECK
        vicm = [0.1, 0.6, 1.1]
        shift = [self.bottom, 0.0, self.top] if moved else [0.0, 0.0, 0.0]
        return [(v, 0.6 + 0.001 + d / 2, 0.6 - d / 2) for v, d in zip(vicm, shift)]


EXPECTED = (bench.STEP_CHECK - bench.STEP_RESET) * LSTEP * bench.NOMINAL_GAIN


@pytest.mark.parametrize("top, bottom, failures", [
    (EXPECTED, 0.0, 0),
    (0.9 * EXPECTED, 0.02 * EXPECTED, 0),
    (2 * EXPECTED, 0.0, 1),  # a factor of 2
    (EXPECTED / 2, 0.0, 1),
    (-EXPECTED, 0.0, 1),  # a swapped sign
    (EXPECTED, 0.5 * EXPECTED, 1),  # a move where the N pair is off
    (0.0, 0.0, 2),  # a step code that never reached the model
])
def test_step_check(top, bottom, failures):
    reader = Reader(top, bottom)
    bench.step_check(reader, 9, LSTEP)
    assert reader.failures == failures
