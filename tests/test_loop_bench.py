import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("loop_bench", os.path.join(ROOT, "benches", "loop.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# LOCK POINT

def test_lock_voltage_of_a_known_line():
    vlock, kvco = bench.lock_voltage([(0.70, 1.985e9), (1.00, 2.015e9)])
    assert kvco == pytest.approx(100e6)
    assert vlock == pytest.approx(0.85)
    assert bench.lock_voltage([(1.00, 2.015e9), (0.70, 1.985e9)]) == pytest.approx((vlock, kvco))


def test_lock_voltage_of_a_known_parabola():
    # f = 2 GHz + 100 MHz/V (v - 0.9) + 40 MHz/V^2 (v - 0.9)^2
    curve = [(v, 2.0e9 + 100e6 * (v - 0.9) + 40e6 * (v - 0.9) ** 2) for v in (0.70, 0.85, 1.00)]
    vlock, kvco = bench.lock_voltage(curve)
    assert vlock == pytest.approx(0.90, abs=1e-6)
    assert kvco == pytest.approx(100e6, rel=1e-6)
    assert bench.lock_voltage(curve[::-1]) == pytest.approx((vlock, kvco))


def test_lock_voltage_refuses_a_falling_or_missing_curve():
    with pytest.raises(bench.BenchError):
        bench.lock_voltage([(0.70, 2.015e9), (1.00, 1.985e9)])
    with pytest.raises(bench.BenchError):
        bench.lock_voltage([(0.70, 1.985e9)])
    with pytest.raises(bench.BenchError):
        bench.lock_voltage([(0.70, 1.90e9), (1.00, 1.91e9)])


# MODEL AGREEMENT

def test_comparison_is_the_largest_difference_over_the_step():
    observed = np.array([50.0, 30.0, 10.0, -5.0])
    predicted = np.array([50.0, 32.0, 6.0, -5.0])
    assert bench.comparison_pct(predicted, observed) == pytest.approx(8.0)
    assert bench.comparison_pct(-predicted, -observed) == pytest.approx(8.0)


def test_comparison_refuses_unequal_or_empty_responses():
    with pytest.raises(bench.BenchError):
        bench.comparison_pct([50.0, 30.0], [50.0, 30.0, 10.0])
    with pytest.raises(bench.BenchError):
        bench.comparison_pct([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(bench.BenchError):
        bench.comparison_pct([50.0, np.nan], [50.0, 30.0])


# CONTROL BLOCK OUTPUT

def test_printed_reads_measures_and_prints():
    log = ("state0              =  1.501429e+00 from=  6.000000e-08 to=  1.000000e-07\n"
           "enable_at = 5.5843540000e-08\n")
    assert bench.printed(log, "state0") == pytest.approx(1.501429)
    assert bench.printed(log, "enable_at") == pytest.approx(55.84354e-9)
    with pytest.raises(bench.BenchError):
        bench.printed(log, "state1")


# DESIGN VARIABLES

def signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "")


@pytest.mark.parametrize("name, value", [("HOLM_BEHAVIOURAL", "vco_core"), ("HOLM_STARTS", "late"),
                                         ("HOLM_STARTS", "")])
def test_design_variables_are_refused_under_signoff(monkeypatch, name, value):
    for other in bench.DESIGN_VARIABLES:
        monkeypatch.delenv(other, raising=False)
    signoff_environment(monkeypatch)
    monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError, match=name):
        bench.check_environment()


def test_design_variables_work_by_hand(monkeypatch):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    monkeypatch.setenv("HOLM_BEHAVIOURAL", "vco_core,div2")
    monkeypatch.setenv("HOLM_STARTS", "late")
    bench.check_environment()
    assert bench.behavioural() == ["vco_core", "div2"]


def test_a_signoff_run_without_design_variables_goes_on(monkeypatch):
    for name in bench.DESIGN_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    signoff_environment(monkeypatch)
    bench.check_environment()


# WHOLE-LOOP DECK

def test_deck_sets_the_hold_code_and_trim_bits(tmp_path):
    text = bench.deck("top.spice", 1.8, band=3, code=26, vtune=0.6, trim=18, stop=40e-9,
                      state={"vosc": 1.5}, hold="vcal_lo")
    assert "vhold1 hold1_drive 0 1.8" in text and "vhold0 hold0_drive 0 0.0" in text
    assert "vcode1 code1_drive 0 1.8" in text and "vcode0 code0_drive 0 0.0" in text and "vcode4 code4_drive 0 1.8" in text
    assert "vtrim1 trim1_drive 0 1.8" in text and "vtrim4 trim4_drive 0 1.8" in text and "vtrim0 trim0_drive 0 0.0" in text
    high = bench.deck("top.spice", 1.8, band=3, code=26, vtune=1.1, stop=40e-9, state={"vosc": 1.5}, hold="vcal_hi")
    assert "vhold1 hold1_drive 0 1.8" in high and "vhold0 hold0_drive 0 1.8" in high
    pumping = bench.deck("top.spice", 1.8, band=3, code=26, vtune=0.85, stop=40e-9, state={"vosc": 1.5})
    assert "vhold1 hold1_drive 0 0.0" in pumping and "vhold0 hold0_drive 0 0.0" in pumping


def test_only_hold_runs_start_with_gmin_stepping():
    held = bench.deck("top.spice", 1.8, band=3, code=26, vtune=0.6, stop=40e-9, state={"vosc": 1.5}, hold="vcal_lo")
    pumping = bench.deck("top.spice", 1.8, band=3, code=26, vtune=0.85, stop=40e-9, state={"vosc": 1.5})
    assert ".option noopiter" in held and ".option noopiter" not in pumping
