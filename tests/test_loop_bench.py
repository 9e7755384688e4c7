import importlib.util
import json
import os
import shutil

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

LATE = np.array([50.0, 30.0, 10.0, -5.0])
EARLY = np.array([-50.0, -30.0, -10.0, 5.0])


def test_comparison_is_late_minus_early_over_the_first_difference():
    # Late minus early: transistors 100, 60, 20, -10; model 100, 62, 16, -10.
    model_late = np.array([50.0, 32.0, 6.0, -5.0])
    assert bench.comparison_pct(model_late, EARLY, LATE, EARLY) == pytest.approx(4.0)
    assert bench.comparison_pct(LATE, EARLY, model_late, EARLY) == pytest.approx(4.0)
    early_off = np.array([-50.0, -26.0, -10.0, 5.0])
    assert bench.comparison_pct(LATE, early_off, LATE, EARLY) == pytest.approx(4.0)


def test_comparison_ignores_a_common_offset():
    # A static offset shared by both starts of the model cancels in the difference.
    assert bench.comparison_pct(LATE + 7.0, EARLY + 7.0, LATE, EARLY) == pytest.approx(0.0)
    assert bench.comparison_pct(LATE + 7.0, EARLY, LATE, EARLY) == pytest.approx(7.0)


def test_comparison_refuses_swapped_unequal_or_garbled_responses():
    with pytest.raises(bench.BenchError):
        bench.comparison_pct(EARLY, LATE, EARLY, LATE)
    with pytest.raises(bench.BenchError):
        bench.comparison_pct(LATE[:3], EARLY, LATE, EARLY)
    with pytest.raises(bench.BenchError):
        bench.comparison_pct(LATE, EARLY, LATE, np.array([-50.0, np.nan, -10.0, 5.0]))
    with pytest.raises(bench.BenchError):
        bench.comparison_pct([50.0], [-50.0], [50.0], [-50.0])


def test_static_offset_is_the_half_sum_over_the_last_cycles():
    late = [50.0, 10.0, 2.0, 3.0, 4.0]
    early = [-50.0, -10.0, 0.0, 1.0, 2.0]
    assert bench.static_offset(late, early, cycles=3) == pytest.approx(2.0)
    assert bench.static_offset(late, early, cycles=1) == pytest.approx(3.0)
    assert bench.static_offset(early, late, cycles=3) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.static_offset(late, early, cycles=5)
    with pytest.raises(bench.BenchError):
        bench.static_offset(late, early[:4], cycles=2)


# Transistor starts of 50 and -50 ps; the model's copies are changed one cycle at a time.
def test_start_pct_is_the_largest_difference_over_its_own_first_error():
    model_late = LATE.copy()
    model_late[2] += 4.0
    assert bench.start_pct(model_late, LATE, "late") == pytest.approx(8.0)
    assert bench.start_pct(LATE, model_late, "late") == pytest.approx(4.0 / 50 * 100)
    # an offset held by one start counts in full
    assert bench.start_pct(EARLY + 2.0, EARLY, "early") == pytest.approx(4.0)


def test_start_pct_catches_a_factor_of_two():
    assert bench.start_pct(2 * LATE, LATE, "late") == pytest.approx(100.0)
    assert bench.start_pct(LATE / 2, LATE, "late") == pytest.approx(50.0)


def test_start_pct_refuses_a_start_of_the_wrong_sign():
    with pytest.raises(bench.BenchError):
        bench.start_pct(EARLY, EARLY, "late")
    with pytest.raises(bench.BenchError):
        bench.start_pct(LATE, EARLY, "early")
    with pytest.raises(bench.BenchError):
        bench.start_pct(EARLY, LATE, "late")


def test_start_pct_refuses_a_missing_or_garbled_response():
    with pytest.raises(bench.BenchError):
        bench.start_pct(LATE[:3], LATE, "late")
    with pytest.raises(bench.BenchError):
        bench.start_pct(LATE, np.array([50.0, np.nan, 10.0, -5.0]), "late")
    with pytest.raises(bench.BenchError):
        bench.start_pct([], [], "late")
    with pytest.raises(KeyError):
        bench.start_pct(LATE, LATE, "both")


LONG_LATE = np.array([50.0, 30.0, 10.0, -5.0, -2.0, 0.0, 1.0, 0.0])
LONG_EARLY = -LONG_LATE


def test_agreement_takes_the_worst_in_either_order():
    worse_late, worse_early = LONG_LATE.copy(), LONG_EARLY.copy()
    worse_late[1] += 6.0              # 12 % of the late start
    worse_early[3] -= 3.0             # 6 % of the early start
    figures = bench.agreement(worse_late, worse_early, LONG_LATE, LONG_EARLY)
    assert figures["late_pct"] == pytest.approx(12.0)
    assert figures["early_pct"] == pytest.approx(6.0)
    assert figures["difference_pct"] == pytest.approx(6.0)
    assert figures["worst_pct"] == pytest.approx(12.0)
    worse_late, worse_early = LONG_LATE.copy(), LONG_EARLY.copy()
    worse_late[3] += 3.0
    worse_early[1] -= 6.0
    figures = bench.agreement(worse_late, worse_early, LONG_LATE, LONG_EARLY)
    assert (figures["late_pct"], figures["early_pct"]) == pytest.approx((6.0, 12.0))
    assert figures["worst_pct"] == pytest.approx(12.0)


def test_agreement_judges_an_offset_the_difference_cancels():
    figures = bench.agreement(LONG_LATE + 3.0, LONG_EARLY + 3.0, LONG_LATE, LONG_EARLY)
    assert figures["difference_pct"] == pytest.approx(0.0)
    assert figures["late_pct"] == figures["early_pct"] == pytest.approx(6.0)
    assert figures["worst_pct"] == pytest.approx(6.0)
    assert figures["offset_difference_ps"] == pytest.approx(3.0)
    assert bench.agreement(LONG_LATE, LONG_EARLY, LONG_LATE + 3.0, LONG_EARLY + 3.0)["offset_difference_ps"] == pytest.approx(-3.0)


def test_agreement_refuses_swapped_starts():
    with pytest.raises(bench.BenchError):
        bench.agreement(LONG_EARLY, LONG_LATE, LONG_LATE, LONG_EARLY)
    with pytest.raises(bench.BenchError):
        bench.agreement(LONG_LATE, LONG_EARLY, LONG_EARLY, LONG_LATE)


def straight_parameters(**changes):
    from holm import model
    volts = np.linspace(0.40, 1.30, 10)
    curves = {b: [[float(v), 2e9 * 0.98 ** (b - 4) + 100e6 * (v - 0.85)] for v in volts] for b in range(8)}
    base = dict(corner="tt", icp=570e-6, trim=15, pfd_gain=1.0, mismatch=0.0, leakage=0.0, reset_delay=150e-12,
                r1=6400.0, c1=85e-12, c2=0.1e-12, c_var=3.2e-12, kvco=100e6, vlock=0.85, band=4,
                curves=curves, divider_delay=500e-12)
    base.update(changes)
    return model.Parameters(**base)


def test_model_response_runs_the_nominal_step_at_its_own_lock_point():
    p = straight_parameters()
    late = bench.model_response(p, 50e-12, 40)
    early = bench.model_response(p, -50e-12, 40)
    assert late.size == early.size == 41
    assert late[0] == pytest.approx(50e-12, abs=0.05e-12)
    assert early[0] == pytest.approx(-50e-12, abs=0.05e-12)
    assert abs(late[-1]) < 0.2 * late[0]
    # A stronger pump speeds the first cycles; the transistors' Kvco does not enter.
    stronger = bench.model_response(straight_parameters(icp=1140e-6), 50e-12, 40)
    assert stronger[3] < late[3]
    with pytest.raises(bench.BenchError):
        bench.model_response(p, 0.0, 40)
    with pytest.raises(bench.BenchError):
        bench.model_response(p, float("nan"), 40)


def test_compare_runs_the_model_from_the_nominal_step():
    p = straight_parameters()
    runs = {start: {"errors_ps": (bench.model_response(p, sign * 50e-12, 40) * 1e12).tolist()}
            for start, sign in bench.SIGNS.items()}
    predicted, figures = bench.compare(p, runs, 50e-12)
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["offset_difference_ps"] == pytest.approx(0.0, abs=1e-9)
    assert predicted["late"][0] == pytest.approx(50.0, abs=0.05)
    # The transistors twice as far out at every cycle: 100 % of each start.
    doubled = {start: {"errors_ps": [2 * error for error in runs[start]["errors_ps"]]}
               for start in runs}
    _, figures = bench.compare(p, doubled, 50e-12)
    assert figures["late_pct"] == pytest.approx(50.0, rel=1e-3)
    assert figures["early_pct"] == pytest.approx(50.0, rel=1e-3)
    assert figures["worst_pct"] == pytest.approx(50.0, rel=1e-3)


def test_difference_move_is_the_range_of_the_last_cycles():
    late, early = np.full(10, 2.0), np.full(10, -2.0)
    moving = late.copy()
    moving[-5:] = [2.0, 2.2, 2.4, 2.6, 2.8]
    # half sums differ by 0 to 0.4 over the last five
    assert bench.difference_move(moving, early, late, early) == pytest.approx(0.4)
    assert bench.difference_move(late, early, moving, early) == pytest.approx(0.4)
    assert bench.difference_move(late, early, late, early) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError):
        bench.difference_move(late, early, late, early[:4])


def test_compare_refuses_swapped_or_missing_starts():
    p = straight_parameters()
    runs = {start: {"errors_ps": (bench.model_response(p, sign * 50e-12, 40) * 1e12).tolist()}
            for start, sign in bench.SIGNS.items()}
    with pytest.raises(bench.BenchError):
        bench.compare(p, {"late": runs["early"], "early": runs["late"]}, 50e-12)
    with pytest.raises(bench.BenchError):
        bench.compare(p, {"late": runs["late"]}, 50e-12)
    with pytest.raises(bench.BenchError):
        bench.compare(p, {"late": runs["late"], "early": {"errors_ps": runs["early"]["errors_ps"][:20]}}, 50e-12)


def test_compare_folder_reads_a_run(tmp_path, capsys):
    p = straight_parameters()
    runs = {start: {"errors_ps": (bench.model_response(p, sign * 50e-12, 40) * 1e12 + 1.5).tolist()} for start, sign in bench.SIGNS.items()}
    p.dump(tmp_path / "model_parameters.json")
    (tmp_path / "loop_result.json").write_text(json.dumps({"runs": runs}))
    bench.compare_folder(str(tmp_path))
    printed = capsys.readouterr().out
    assert "model_offset_difference_ps = -1.500" in printed
    assert "model_error_pct = 3.0" in printed


def test_compare_folder_fails_on_a_garbled_or_missing_run(tmp_path):
    straight_parameters().dump(tmp_path / "model_parameters.json")
    shutil.copy(os.path.join(ROOT, "tests", "cases", "loop_result_garbled.json"), tmp_path / "loop_result.json")
    with pytest.raises(bench.BenchError):
        bench.compare_folder(str(tmp_path))
    os.remove(tmp_path / "loop_result.json")
    with pytest.raises(FileNotFoundError):
        bench.compare_folder(str(tmp_path))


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


def test_tuning_point_pairs_the_frequency_with_the_vtune_it_ran_at():
    time = np.linspace(0.0, 30e-9, 60001)
    values = np.zeros((time.size, 8))
    values[:, bench.TANK] = 0.3 * np.sin(2 * np.pi * 1.99e9 * time)
    # vtune starts at 0.85 V and sits 3 mV higher from 10 ns
    values[:, bench.VTUNE] = 0.85 + 3e-3 * (time > 10e-9)
    held, frequency = bench.tuning_point(time, values, *bench.FREE_MEASURE)
    assert held == pytest.approx(0.853)
    assert frequency == pytest.approx(1.99e9, rel=1e-5)
    held, _ = bench.tuning_point(time, values, 5e-9, 15e-9)
    assert held == pytest.approx(0.8515, abs=2e-6)


def test_tuning_point_refuses_a_window_beyond_the_run():
    time = np.linspace(0.0, 20e-9, 40001)
    values = np.zeros((time.size, 8))
    values[:, bench.TANK] = np.sin(2 * np.pi * 2e9 * time)
    with pytest.raises(bench.measure.MeasurementError):
        bench.tuning_point(time, values, *bench.FREE_MEASURE)
