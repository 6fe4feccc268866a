# ------------------------------------------------------------------------------------------------------------
# test_session.py  Tests of what the trim and model benches share
# ------------------------------------------------------------------------------------------------------------

import pytest

from quarail import session


def test_sweep_spec_nominal_supply():
    # 0.1 to 1.1 V in 40 steps of 25 mV
    start, stop, step, points = session.sweep_spec(1.2)
    assert start == pytest.approx(0.1)
    assert step == pytest.approx(0.025)
    assert points == 41
    assert stop == pytest.approx(1.1 + 0.025e-3)


def test_sweep_spec_low_supply_rounds_the_step_down():
    # 0.1 to 1.04 V: 0.94 V needs 38 steps of at most 25 mV
    start, stop, step, points = session.sweep_spec(1.14)
    assert points == 39
    assert step == pytest.approx(0.94 / 38)
    assert start + (points - 1) * step == pytest.approx(1.04)
    assert stop > 1.04


def test_sweep_spec_no_room():
    with pytest.raises(ValueError):
        session.sweep_spec(0.2)


def test_number_reads_a_value():
    assert session.number("1.5e-3", "x") == pytest.approx(1.5e-3)
    assert session.number("-2", "x") == -2.0


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "nan", "inf", "-inf"])
def test_number_refuses_garbled_or_infinite(text):
    with pytest.raises(session.BenchError):
        session.number(text, "SIGNOFF_VDD")


def test_env_missing_or_empty(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NOKIT_TEST", raising=False)
    with pytest.raises(session.BenchError, match="the trim bench runs under signoff"):
        session.env("SIGNOFF_NOKIT_TEST", "trim")
    monkeypatch.setenv("SIGNOFF_NOKIT_TEST", "")
    with pytest.raises(session.BenchError):
        session.env("SIGNOFF_NOKIT_TEST", "model")
    monkeypatch.setenv("SIGNOFF_NOKIT_TEST", "typical")
    assert session.env("SIGNOFF_NOKIT_TEST", "model") == "typical"


def test_op_order_slow_devices_start_with_the_default():
    assert session.op_order("ss")[0] == "default"
    assert session.op_order("tt")[0] == "ramp"
    assert session.op_order("ff")[0] == "ramp"
    for process in ("ss", "tt", "ff"):
        assert sorted(session.op_order(process)) == sorted(session.OP_METHODS)


def test_op_failed():
    assert session.op_failed("Note: Starting source stepping\nWarning: source stepping failed\n")
    assert session.op_failed("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not session.op_failed("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


RUN_ENV = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
           "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_CORNER": "slow_cold", "SIGNOFF_PROCESS": "ss",
           "SIGNOFF_VDD": "1.14", "SIGNOFF_TEMP": "0", "SIGNOFF_IBIAS": "1e-06"}


def test_run_env_reads_the_run(monkeypatch):
    for k, v in RUN_ENV.items():
        monkeypatch.setenv(k, v)
    run = session.run_env("trim")
    assert (run.dir, run.corner, run.process) == ("/tmp/run", "slow_cold", "ss")
    assert (run.vdd, run.temp, run.ibias) == (1.14, 0.0, 1e-6)


@pytest.mark.parametrize("key", sorted(RUN_ENV))
def test_run_env_missing_entry_fails(monkeypatch, key):
    for k, v in RUN_ENV.items():
        monkeypatch.setenv(k, v)
    monkeypatch.delenv(key)
    with pytest.raises(session.BenchError, match=key):
        session.run_env("model")


def test_run_env_garbled_supply_fails(monkeypatch):
    for k, v in RUN_ENV.items():
        monkeypatch.setenv(k, v)
    monkeypatch.setenv("SIGNOFF_VDD", "1.14V")
    with pytest.raises(session.BenchError, match="SIGNOFF_VDD"):
        session.run_env("model")
