# ------------------------------------------------------------------------------------------------------------
# test_step_dac.py  Tests of the offset-step DAC's transfer figures
# ------------------------------------------------------------------------------------------------------------

import pytest

from quarail import step_dac
from quarail.measure import MeasureError

IU = 1.25e-9
GM = -55.6e-6


# ============================================================================================================
# Synthetic DAC
# ============================================================================================================

def currents(unit=IU, errors=None, swapped=False):
    """I(FBP) and I(FBN) of an ideal binary DAC with a fixed unit on FBN; errors[b] scales bit b's leg."""
    errors = errors or {}
    ifbp, ifbn = [], []
    for code in range(64):
        p, n = 0.0, unit
        for bit in range(6):
            leg = (1 << bit) * unit * (1 + errors.get(bit, 0.0))
            if code >> bit & 1:
                p += leg
            else:
                n += leg
        ifbp.append(p)
        ifbn.append(n)
    return (ifbn, ifbp) if swapped else (ifbp, ifbn)


def write_bench(folder, ifbp, ifbn, iout, gm_rows):
    """The bench's tables: the codes it simulates, in its order."""
    lines = ["code ifbp ifbn iout"] + [f"{c} {ifbp[c]:.9e} {ifbn[c]:.9e} {iout[c]:.9e}" for c in step_dac.MEASURED]
    (folder / "step_codes.txt").write_text("\n".join(lines) + "\n")
    (folder / "step_gm.txt").write_text("vid iout\n" + "".join(f"{v} {i}\n" for v, i in gm_rows))


def bench_folder(folder, errors=None):
    ifbp, ifbn = currents(errors=errors)
    iout = [p - n for p, n in zip(ifbp, ifbn)]
    write_bench(folder, ifbp, ifbn, iout, [(-1e-3, -GM * 1e-3), (1e-3, GM * 1e-3)])
    return folder


def msb_inl(e):
    """INL at code 32 against the end-point line, in LSB, when the MSB leg is off by the fraction e."""
    return 992 * e / (63 + 32 * e)


# ============================================================================================================
# Transfer
# ============================================================================================================

def test_ideal_dac_is_linear_with_an_lsb_of_two_units():
    dac = step_dac.transfer(*currents())
    assert dac.lsb == pytest.approx(2 * IU, rel=1e-12)
    assert dac.zero == pytest.approx(0, abs=1e-21)
    assert max(abs(v) for v in dac.inl) < 1e-9
    assert max(abs(v) for v in dac.dnl) < 1e-9
    assert dac.cm_change == pytest.approx(0, abs=1e-21)


@pytest.mark.parametrize("e", [0.01, -0.01])
def test_msb_error_gives_the_exact_inl_and_dnl(e):
    dac = step_dac.transfer(*currents(errors={5: e}))
    assert dac.inl[32] == pytest.approx(msb_inl(e), rel=1e-9)
    assert dac.inl[31] == pytest.approx(-msb_inl(e), rel=1e-9)
    assert dac.dnl[32] == pytest.approx(2 * msb_inl(e), rel=1e-9)
    assert step_dac.worst(dac.inl, 16, 48) == pytest.approx(abs(msb_inl(e)), rel=1e-9)
    assert dac.zero == pytest.approx(32 * IU * e, rel=1e-9)


def test_lower_bit_error_stays_out_of_the_window_only_where_it_should():
    # bit 2 off by 10 %: every code with bit 2 set carries 0.4 units more
    dac = step_dac.transfer(*currents(errors={2: 0.1}))
    assert step_dac.worst(dac.inl, 16, 48) > 0.15
    assert step_dac.worst(dac.dnl, 17, 48) > 0.3


def test_a_doubled_unit_doubles_the_lsb():
    assert step_dac.transfer(*currents(unit=2 * IU)).lsb == pytest.approx(4 * IU, rel=1e-12)


def test_swapped_outputs_give_a_negative_lsb():
    dac = step_dac.transfer(*currents(swapped=True))
    assert dac.lsb == pytest.approx(-2 * IU, rel=1e-12)


def test_common_mode_change_is_seen():
    ifbp, ifbn = currents()
    ifbp[40] += 0.5e-9
    assert step_dac.transfer(ifbp, ifbn).cm_change == pytest.approx(0.5e-9, rel=1e-6)


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_worst_takes_the_largest_magnitude_in_any_order(values):
    assert step_dac.worst(values, 0, 2) == pytest.approx(0.3)


def test_worst_includes_both_window_ends_and_nothing_beyond():
    values = [0.0] * 64
    values[15] = values[49] = 9.0
    values[16] = 0.2
    values[48] = -0.4
    assert step_dac.worst(values, 16, 48) == pytest.approx(0.4)


@pytest.mark.parametrize("bad", [[1e-9] * 63, [1e-9] * 63 + [float("nan")], [1e-9] * 63 + ["x"], None])
def test_transfer_refuses_short_or_garbled_currents(bad):
    _, ifbn = currents()
    with pytest.raises(MeasureError):
        step_dac.transfer(bad, ifbn)


def test_transfer_refuses_a_dead_dac():
    with pytest.raises(MeasureError):
        step_dac.transfer([1e-9] * 64, [1e-9] * 64)


# ============================================================================================================
# Transconductance and the input-referred span
# ============================================================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_transconductance_in_either_order(order):
    rows = [(-1e-3, 55.6e-9), (0.0, 0.0), (1e-3, -55.6e-9)][::order]
    assert step_dac.transconductance([r[0] for r in rows], [r[1] for r in rows]) == pytest.approx(-55.6e-6)


@pytest.mark.parametrize("vid,iout", [([1e-3, 1e-3], [0.0, 1e-9]), ([-1e-3, 1e-3], [1e-9, 1e-9]),
                                      ([1e-3], [1e-9]), ([-1e-3, 1e-3], [1e-9])])
def test_transconductance_refuses_flat_or_short_input(vid, iout):
    with pytest.raises(MeasureError):
        step_dac.transconductance(vid, iout)


def test_input_referred_shift_and_span():
    ifbp, ifbn = currents()
    iout = [p - n for p, n in zip(ifbp, ifbn)]
    shift = step_dac.input_referred(iout, GM)
    assert shift[32] == 0
    lsb, reach = step_dac.span(shift)
    assert lsb == pytest.approx(2 * IU / GM, rel=1e-12)
    # the nearer end is code 63, 31 codes from the reset code
    assert reach == pytest.approx(31 * 2 * IU / abs(GM), rel=1e-12)


@pytest.mark.parametrize("shift,reach", [([-3.0] + [0.0] * 62 + [2.0], 2.0),
                                         ([-2.0] + [0.0] * 62 + [3.0], 2.0),
                                         ([3.0] + [0.0] * 62 + [-2.0], 2.0),
                                         ([-1.0] + [0.0] * 62 + [-0.5], -0.5),
                                         ([0.5] + [0.0] * 62 + [2.0], -0.5)])
def test_span_takes_the_nearer_end_and_reads_a_wrong_side_end_negative(shift, reach):
    assert step_dac.span(shift)[1] == pytest.approx(reach)


# ============================================================================================================
# Bench files
# ============================================================================================================

def figures_of(folder):
    return dict(step_dac.figures(str(folder)))


def test_figures_of_a_bench_folder(tmp_path):
    values = figures_of(bench_folder(tmp_path, errors={5: 0.01}))
    assert values["step_lsb_na"] == pytest.approx(2 * IU * 1e9 * (1 + 32 * 0.01 / 63), rel=1e-6)
    assert values["step_inl_lsb"] == pytest.approx(msb_inl(0.01), rel=1e-6)
    assert values["step_dnl_lsb"] == pytest.approx(2 * msb_inl(0.01), rel=1e-6)
    assert values["step_inl_all_lsb"] == pytest.approx(msb_inl(0.01), rel=1e-6)
    assert values["step_gm_us"] == pytest.approx(GM * 1e6, rel=1e-6)
    assert values["step_lsb_uv"] == pytest.approx(2 * IU * (1 + 32 * 0.01 / 63) / abs(GM) * 1e6, rel=1e-6)
    # code 63 is 62 units above the reset code whatever the MSB's error, code 0 64 units and more below
    assert values["step_range_mv"] == pytest.approx(62 * IU / abs(GM) * 1e3, rel=1e-6)


def test_main_prints_named_figures(tmp_path, capsys):
    assert step_dac.main(["step_dac", str(bench_folder(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("step_lsb_na = 2.5")
    assert all(" = " in line for line in out) and len(out) == 11


def mangle_codes(folder, edit):
    path = folder / "step_codes.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],                                    # code 63 missing
    lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],  # codes 1 and 2 swapped
    lambda lines: lines[:3] + ["1 1e-9 1e-9 1e-9"] + lines[4:],  # code 1 twice, code 2 missing
    lambda lines: lines[:3] + ["2 1e-9 garbled 1e-9"] + lines[4:],
    lambda lines: lines[:3] + ["2 1e-9 nan 1e-9"] + lines[4:],
    lambda lines: lines[:3] + ["2 1e-9 1e-9"] + lines[4:],       # a column short
    lambda lines: ["code ifbp ifbn"] + lines[1:],                # header garbled
    lambda lines: [],                                            # empty
])
def test_garbled_code_tables_fail(tmp_path, edit, capsys):
    bench_folder(tmp_path)
    mangle_codes(tmp_path, edit)
    assert step_dac.main(["step_dac", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("ERROR")


def test_the_legs_build_every_code():
    ifbp, ifbn = currents(errors={5: 0.02, 2: -0.03})
    iout = [p - n for p, n in zip(ifbp, ifbn)]
    measured = {c: (ifbp[c], ifbn[c], iout[c]) for c in step_dac.MEASURED}
    p, n, o = step_dac.superpose(measured)
    assert p == pytest.approx(ifbp, rel=1e-12) and n == pytest.approx(ifbn, rel=1e-12)
    assert o == pytest.approx(iout, rel=1e-12)
    assert step_dac.superposition_error(measured, p, n, 2 * IU) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code, shift", [(31, 0.3), (63, -0.7)])
def test_a_code_off_the_sum_of_its_legs_is_seen(code, shift):
    ifbp, ifbn = currents()
    measured = {c: (ifbp[c], ifbn[c], ifbp[c] - ifbn[c]) for c in step_dac.MEASURED}
    p, n, o = measured[code]
    measured[code] = (p + shift * 2 * IU, n, o)
    legs_p, legs_n, _ = step_dac.superpose(measured)
    assert step_dac.superposition_error(measured, legs_p, legs_n, 2 * IU) == pytest.approx(abs(shift), rel=1e-9)


def test_a_missing_leg_fails():
    ifbp, ifbn = currents()
    measured = {c: (ifbp[c], ifbn[c], 0.0) for c in step_dac.MEASURED if c != 8}
    with pytest.raises(MeasureError):
        step_dac.superpose(measured)


@pytest.mark.parametrize("name", ["step_codes.txt", "step_gm.txt"])
def test_a_missing_file_fails(tmp_path, name):
    bench_folder(tmp_path)
    (tmp_path / name).unlink()
    assert step_dac.main(["step_dac", str(tmp_path)]) == 1


def test_a_garbled_gm_table_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "step_gm.txt").write_text("vid iout\n-1e-3 5e-8\n1e-3 oops\n")
    assert step_dac.main(["step_dac", str(tmp_path)]) == 1


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert step_dac.main(["step_dac"]) == 1
