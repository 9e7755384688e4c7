import dataclasses
import json
import math
import os
import re

import numpy as np
import pytest
from scipy import integrate

from holm import model

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def straight_curves(kvco=100e6, vlock=0.85, step=0.02, bands=8, lock_band=4):
    volts = np.linspace(0.40, 1.30, 10)
    return {b: [[float(v), 2e9 * (1 - step) ** (b - lock_band) + kvco * (v - vlock)] for v in volts]
            for b in range(bands)}


def parameters(**changes):
    base = dict(corner="tt", icp=800e-6, trim=15, pfd_gain=1.0, mismatch=0.0, leakage=0.0, reset_delay=200e-12,
                r1=4000.0, c1=80e-12, c2=4e-12, c_var=1e-12, kvco=100e6, vlock=0.85, band=4,
                curves=straight_curves(), divider_delay=500e-12)
    base.update(changes)
    return model.Parameters(**base)


# LINEAR LOOP
def test_bandwidth_and_margin_closed_form():
    # With no C2 the crossover solves a quadratic in omega squared, and the
    # margin is the zero's phase less the half-period delay.
    p = parameters(icp=1e-3, c2=0.0, c_var=0.0, r1=4000.0, c1=80e-12, kvco=100e6)
    a = p.icp * p.kvco / p.n * p.r1
    tau = p.r1 * p.c1
    omega = math.sqrt((a ** 2 + math.sqrt(a ** 4 + 4 * a ** 2 / tau ** 2)) / 2)
    crossover, margin = model.bandwidth_and_margin(p)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert crossover == pytest.approx(3.2208e6, rel=1e-3)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau) - omega / (2 * p.fref)), abs=1e-6)
    assert margin == pytest.approx(75.42, abs=0.02)


def test_varactor_share_costs_margin():
    without = model.bandwidth_and_margin(parameters(c_var=0.0))
    with_varactor = model.bandwidth_and_margin(parameters(c_var=2e-12))
    assert with_varactor[1] < without[1] - 2
    assert with_varactor[0] < without[0]


def test_bandwidth_follows_pump_current():
    low = model.bandwidth_and_margin(parameters(icp=400e-6))[0]
    high = model.bandwidth_and_margin(parameters(icp=800e-6))[0]
    assert 1.4 < high / low < 2.1


def test_loop_gain_is_the_pump_charge_not_the_width():
    base = model.bandwidth_and_margin(parameters(icp=400e-6, charge_gain=2.0, pfd_gain=1.0))
    same = model.bandwidth_and_margin(parameters(icp=800e-6, charge_gain=1.0, pfd_gain=2.0))
    assert base == pytest.approx(same, rel=1e-9)
    wider = model.bandwidth_and_margin(parameters(icp=400e-6, charge_gain=1.0, pfd_gain=2.0))
    assert base[0] / wider[0] > 1.4


def test_sampling_delay_is_in_the_phase():
    p = parameters()
    f = 2e6
    slow = model.open_loop(p, f)
    fast = model.open_loop(dataclasses.replace(p, fref=1e12), f)
    assert abs(slow) == pytest.approx(abs(fast), rel=1e-9)
    assert np.angle(fast / slow) == pytest.approx(2 * math.pi * f * (1 / (2 * p.fref) - 1 / 2e12), rel=1e-6)


# FILTER
def test_filter_step_against_ode():
    p = parameters()
    current, duration = 500e-6, 30e-9
    state = model.Filter(p, 0.85)
    state.advance(current, duration)
    c2 = p.c2 + p.c_var

    def slope(_, v):
        through = (v[0] - v[1]) / p.r1
        return [(current - through) / c2, through / p.c1]

    reference = integrate.solve_ivp(slope, (0, duration), [0.85, 0.85], rtol=1e-10, atol=1e-13)
    assert state.vtune == pytest.approx(reference.y[0, -1], abs=1e-7)
    assert state.zero == pytest.approx(reference.y[1, -1], abs=1e-7)
    # closed form
    total = p.c1 + c2
    tau = p.r1 * p.c1 * c2 / total
    expected = 0.85 + current * duration / total + p.c1 / total * current * p.r1 * p.c1 / total * (1 - math.exp(-duration / tau))
    assert state.vtune == pytest.approx(expected, abs=1e-12)


def test_filter_first_slope_is_c2():
    p = parameters()
    state = model.Filter(p, 0.5)
    rise = state.trajectory(1e-3, [1e-12])[0] - 0.5
    assert rise / 1e-12 == pytest.approx(1e-3 / (p.c2 + p.c_var), rel=1e-3)


# EDGE-BY-EDGE LOOP
def test_lock_holds_with_ideal_blocks():
    loop = model.Loop(parameters())
    errors = [loop.cycle() for _ in range(20)]
    assert max(abs(e) for e in errors) < 1e-15
    assert loop.frequency == pytest.approx(2e9, rel=1e-9)


def test_first_cycle_charge_is_gain_times_step():
    p = parameters(pfd_gain=1.1, charge_gain=1.25)
    loop = model.Loop(p)
    before = loop.filter.charge
    loop.offset(100e-12)
    error = loop.cycle()
    assert error == pytest.approx(100e-12, abs=0.05e-12)
    assert loop.filter.charge - before == pytest.approx(p.icp * 1.25 * error, rel=1e-6)


def test_late_start_speeds_the_oscillator():
    p = parameters()
    late = model.settle(p, 100e-12, cycles=40)
    early = model.settle(p, -100e-12, cycles=40)
    assert late[0] == pytest.approx(100e-12, abs=0.05e-12)
    assert late[1] < late[0] and late[5] < late[1]
    assert early[1] > early[0]
    assert np.allclose(late, -early, atol=0.2e-12)
    assert abs(late[-1]) < 0.2 * abs(late[0])


def test_static_error_from_leakage_and_offset_charge():
    charge = 2e-15
    p = parameters(offset_charge=charge, charge_gain=1.4)
    errors = model.settle(p, 0.0, cycles=400)
    assert errors[-1] == pytest.approx(-charge / (p.icp * p.charge_gain), rel=0.02)
    leak = 20e-9
    p = parameters(leakage=leak, charge_gain=1.4)
    errors = model.settle(p, 0.0, cycles=400)
    assert errors[-1] == pytest.approx(-leak / p.fref / (p.icp * p.charge_gain), rel=0.02)


# GAIN TRIM
def test_gain_trim_direction_and_ends():
    assert model.gain_trim(model.KVCO_REFERENCE) == model.TRIM_NOMINAL
    assert model.gain_trim(model.KVCO_REFERENCE * model.TRIM_STEP ** 3) == model.TRIM_NOMINAL - 3
    assert model.gain_trim(model.KVCO_REFERENCE / model.TRIM_STEP ** 4) == model.TRIM_NOMINAL + 4
    assert model.gain_trim(model.KVCO_REFERENCE * 10) == 0
    assert model.gain_trim(model.KVCO_REFERENCE / 10) == 31
    with pytest.raises(model.ParameterError):
        model.gain_trim(-1.0)


def test_reference_and_slope_are_the_logics():
    with open(os.path.join(os.path.dirname(CASES), "..", "rtl", "gain_trim.sv")) as handle:
        text = handle.read()
    found = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", text)}
    assert found["REFERENCE_GAIN"] == model.REFERENCE_GAIN
    assert found["LOCK_SLOPE"] / 32 == model.LOCK_SLOPE
    assert found["TARGET_COUNT"] == round(2e9 * model.counts_per_hertz())
    # 128 counts over 0.5 V in 512 cycles is 100 MHz/V
    assert 16384 / model.REFERENCE_GAIN * model.KVCO_REFERENCE == pytest.approx(100e6)


def test_lock_gain_estimate_known_answers():
    # secant 100 MHz/V over 0.5 V about 1.98 GHz; 2 GHz is 0.2 V above the taps' middle
    assert model.lock_gain_estimate(1.955e9, 2.005e9, 0.5, 2e9, slope=0.0) == pytest.approx(100e6)
    assert model.lock_gain_estimate(1.955e9, 2.005e9, 0.5, 2e9, slope=0.1) == pytest.approx(102e6)
    assert model.lock_gain_estimate(1.955e9, 2.005e9, 0.5, 1.96e9, slope=0.1) == pytest.approx(98e6)
    # the span divides: the same frequencies over 1 V are half the gain
    assert model.lock_gain_estimate(1.955e9, 2.005e9, 1.0, 1.98e9, slope=0.0) == pytest.approx(50e6)
    with pytest.raises(model.ParameterError):
        model.lock_gain_estimate(2.005e9, 1.955e9, 0.5, 2e9)
    with pytest.raises(model.ParameterError):
        model.lock_gain_estimate(1.955e9, 2.005e9, 0.0, 2e9)


def test_calibrated_trim_follows_the_lock_voltage():
    # A straight curve at the reference gain with the lock at the taps' middle is trim 15; the same band
    # locking a quarter volt higher or lower reads LOCK_SLOPE / 4 more or less gain.
    p = parameters(curves=straight_curves(kvco=model.KVCO_REFERENCE))
    assert model.calibrated_trim(p, 4, 0.60, 1.10) == model.TRIM_NOMINAL
    high = model.lock_gain_estimate(*(model.vco_frequency(p, 4, v) for v in (0.35, 0.85)), 0.5, 2e9)
    assert high == pytest.approx(model.KVCO_REFERENCE * (1 + model.LOCK_SLOPE / 4))
    assert model.calibrated_trim(p, 4, 0.35, 0.85) == model.TRIM_NOMINAL - 1
    assert model.calibrated_trim(p, 4, 0.85, 1.35) == model.TRIM_NOMINAL + 1


def test_with_trim_takes_the_measured_current():
    p = parameters(trim=15, icp=600e-6)
    assert model.with_trim(p, 17).icp == pytest.approx(600e-6 * model.TRIM_STEP ** 2)
    measured = parameters(trim=15, icp=600e-6, trim_currents={15: 600e-6, 16: 620e-6})
    assert model.with_trim(measured, 16).icp == 620e-6
    assert model.with_trim(measured, 16).trim == 16
    assert model.with_trim(measured, 15) is measured
    with pytest.raises(model.ParameterError):
        model.with_trim(measured, 17)


def test_calibrated_lock_point_moves_the_curve_and_retrims():
    p = parameters(curves=straight_curves(kvco=model.KVCO_REFERENCE), vcal_lo=0.60, vcal_hi=1.10)
    for vtune, trim in ((0.85, 15), (0.60, 16), (1.10, 14)):
        here = model.calibrated_lock_point(p, vtune)
        assert model.vco_frequency(here, here.band, vtune) == pytest.approx(2e9, rel=1e-9)
        assert here.trim == trim
        assert here.icp == pytest.approx(p.icp * model.TRIM_STEP ** (trim - 15))


def test_trim_fields_checked():
    with pytest.raises(model.ParameterError):
        parameters(vcal_lo=1.10, vcal_hi=0.60)
    with pytest.raises(model.ParameterError):
        parameters(trim_currents={40: 1e-4})
    with pytest.raises(model.ParameterError):
        parameters(trim_currents={15: -1e-4})
    assert parameters(trim_currents={"16": 1e-4}).trim_currents == {16: 1e-4}


def test_oscillator_curve_and_lock_voltage():
    p = parameters()
    assert model.vco_frequency(p, 4, 0.85) == pytest.approx(2e9, rel=1e-9)
    assert model.vco_gain(p, 4, 0.9) == pytest.approx(100e6, rel=1e-6)
    assert model.lock_voltage(p, 3) < 0.85 < model.lock_voltage(p, 5)


# PARAMETER FILES
def test_round_trip(tmp_path):
    p = parameters(offset_charge=1e-15)
    path = tmp_path / "p.json"
    p.dump(path)
    again = model.Parameters.load(path)
    assert again == p
    p = table_parameters()
    p.dump(path)
    assert model.Parameters.load(path) == p


def test_garbled_file_fails():
    with pytest.raises(model.ParameterError):
        model.Parameters.load(os.path.join(CASES, "model_garbled.json"))


def test_missing_field_and_bad_values_fail(tmp_path):
    data = dataclasses.asdict(parameters())
    del data["r1"]
    path = tmp_path / "missing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)
    with pytest.raises(model.ParameterError):
        parameters(c1=-1e-12)
    with pytest.raises(model.ParameterError):
        parameters(curves={4: [[0.4, 2.1e9], [1.3, 2.0e9]]})
    with pytest.raises(model.ParameterError):
        parameters(band=9)
    with pytest.raises(FileNotFoundError):
        model.Parameters.load(tmp_path / "absent.json")


def test_committed_parameter_files_load():
    folder = os.path.join(os.path.dirname(CASES), "..", "holm", "parameters")
    for corner in ("tt", "ss", "ff"):
        p = model.Parameters.load(os.path.join(folder, f"{corner}.json"))
        assert p.corner == corner
        assert len(p.curves) == 8
        assert len(p.charge_vtunes) == 3 and p.charge_vtunes[0] < p.vmid < p.charge_vtunes[-1]


# PUMP CHARGE TABLE
def table_parameters(**changes):
    # Charge over icp: 1.2 times the skew at 0.6 V, 1.0 times at 1.1 V, with
    # offsets of +3 ps and -6 ps of icp.
    skews = [-100e-12, -10e-12, 0.0, 10e-12, 100e-12]
    rows = [[1.2 * s + 3e-12 for s in skews], [1.0 * s - 6e-12 for s in skews]]
    return parameters(charge_vtunes=[0.6, 1.1], charge_skews=skews, charge_table=rows, **changes)


def test_pump_charge_reads_the_table_in_skew_and_vtune():
    p = table_parameters()
    assert model.pump_charge(p, 0.0, 0.6) == pytest.approx(p.icp * 3e-12)
    assert model.pump_charge(p, 0.0, 1.1) == pytest.approx(p.icp * -6e-12)
    assert model.pump_charge(p, 0.0, 0.85) == pytest.approx(p.icp * -1.5e-12)
    # held beyond the end rows, continued along the end slopes beyond the end skews
    assert model.pump_charge(p, 0.0, 1.3) == pytest.approx(p.icp * -6e-12)
    assert model.pump_charge(p, 150e-12, 0.6) == pytest.approx(p.icp * (1.2 * 150e-12 + 3e-12))
    assert model.pump_charge(p, -150e-12, 1.1) == pytest.approx(p.icp * (-150e-12 - 6e-12))
    assert model.pump_gain(p, 0.6, span=100e-12) == pytest.approx(1.2)
    assert model.pump_gain(p, 1.1, span=100e-12) == pytest.approx(1.0)
    assert model.static_offset_charge(p, 1.1) < 0 < model.static_offset_charge(p, 0.6)


def test_pump_gain_leaves_out_the_aligned_column():
    # 0.95 times the skew with 2 ps of offset, and the aligned column 6 ps low,
    # as a first-cycle read leaves it: a secant through zero would read 0.35 and 1.55.
    skews = [-100e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12, 100e-12]
    row = [0.95 * s + 2e-12 for s in skews]
    row[3] -= 6e-12
    p = parameters(charge_vtunes=[0.85], charge_skews=skews, charge_table=[row])
    assert model.pump_gain(p, 0.85) == pytest.approx(0.95)
    assert (model.pump_charge(p, 10e-12, 0.85) - model.pump_charge(p, 0.0, 0.85)) / (p.icp * 10e-12) \
        == pytest.approx(1.55)
    # a span with no skew of both signs fails
    with pytest.raises(model.ParameterError):
        model.pump_gain(p, 0.85, span=5e-12)


def test_pump_charge_without_a_table_is_the_secant():
    p = parameters(charge_gain=1.3, offset_charge=2e-15)
    assert model.pump_charge(p, 10e-12, 0.85) == pytest.approx(p.icp * 1.3 * 10e-12 + 2e-15)
    assert model.pump_gain(p, 0.85) == pytest.approx(1.3)


def test_static_error_follows_the_offset_at_the_lock_point():
    # The offset of -6 ps of icp at 1.1 V and +3 ps at 0.6 V, at gains 1.0 and 1.2.
    high = model.settle(model.at_lock_point(table_parameters(), 1.1), 0.0, cycles=400, vtune=1.1)
    low = model.settle(model.at_lock_point(table_parameters(), 0.6), 0.0, cycles=400, vtune=0.6)
    assert high[-1] == pytest.approx(6e-12 / 1.0, rel=0.05)
    assert low[-1] == pytest.approx(-3e-12 / 1.2, rel=0.05)


def test_first_cycle_charge_from_the_table():
    p = table_parameters()
    loop = model.Loop(model.at_lock_point(p, 1.1), vtune=1.1)
    before = loop.filter.charge
    loop.offset(50e-12)
    error = loop.cycle()
    assert loop.filter.charge - before == pytest.approx(p.icp * (1.0 * error - 6e-12), rel=1e-3)


def test_table_scales_with_icp():
    p = table_parameters()
    doubled = dataclasses.replace(p, icp=2 * p.icp)
    assert model.pump_charge(doubled, 30e-12, 0.8) == pytest.approx(2 * model.pump_charge(p, 30e-12, 0.8))


def test_at_lock_point_moves_and_scales_the_curve():
    p = parameters()
    moved = model.at_lock_point(p, 1.0, kvco=130e6)
    assert model.vco_frequency(moved, moved.band, 1.0) == pytest.approx(2e9, rel=1e-9)
    assert model.vco_gain(moved, moved.band, 1.0) == pytest.approx(130e6, rel=1e-6)
    assert moved.kvco == pytest.approx(130e6, rel=1e-6)
    assert moved.vlock == 1.0
    with pytest.raises(model.ParameterError):
        model.at_lock_point(p, 1.0, kvco=-1e6)


def test_lock_point_takes_its_own_capacitance_on_vtune():
    p = parameters(c2=0.2e-12, c_var=3.0e-12, c_pump=0.3e-12, cap_vtunes=[0.6, 0.85, 1.1],
                   core_caps=[4.6e-12, 3.0e-12, 2.8e-12], pump_caps=[0.28e-12, 0.3e-12, 0.66e-12])
    assert p.c_total() == pytest.approx(3.5e-12)
    low, high = model.at_lock_point(p, 0.6), model.at_lock_point(p, 1.1)
    assert (low.c_var, low.c_pump) == pytest.approx((4.6e-12, 0.28e-12))
    assert (high.c_var, high.c_pump) == pytest.approx((2.8e-12, 0.66e-12))
    assert model.at_lock_point(p, 0.725).c_var == pytest.approx(3.8e-12)
    assert low.c_total() == pytest.approx(5.08e-12)
    # more capacitance on vtune pulls the pole in and costs margin
    assert model.bandwidth_and_margin(low)[1] < model.bandwidth_and_margin(model.at_lock_point(p, 0.85))[1] - 2
    with pytest.raises(model.ParameterError):
        model.at_lock_point(p, 1.2)
    # without a table the file's own values stand
    plain = model.at_lock_point(parameters(c_var=3.0e-12), 0.6)
    assert (plain.c_var, plain.c_pump) == (3.0e-12, 0.0)


def test_garbled_capacitance_tables_fail():
    good = dict(cap_vtunes=[0.6, 1.1], core_caps=[4.6e-12, 2.8e-12], pump_caps=[0.3e-12, 0.6e-12])
    for changes in ({"pump_caps": []}, {"cap_vtunes": [1.1, 0.6]}, {"core_caps": [4.6e-12, -1e-12]},
                    {"pump_caps": [0.3e-12]}, {"core_caps": [4.6e-12, float("nan")]}, {"cap_vtunes": ["a", 1.1]}):
        with pytest.raises(model.ParameterError):
            parameters(**{**good, **changes})
    with pytest.raises(model.ParameterError):
        parameters(c_pump=-1e-13)


def test_garbled_charge_tables_fail():
    skews = [-10e-12, 0.0, 10e-12]
    with pytest.raises(model.ParameterError):
        parameters(charge_vtunes=[0.6], charge_skews=skews)
    with pytest.raises(model.ParameterError):
        parameters(charge_vtunes=[0.6], charge_skews=skews, charge_table=[[1e-12, 2e-12]])
    with pytest.raises(model.ParameterError):
        parameters(charge_vtunes=[0.6], charge_skews=skews, charge_table=[[1e-12, 0.0, -1e-12]])
    with pytest.raises(model.ParameterError):
        parameters(charge_vtunes=[0.6], charge_skews=[-10e-12, 5e-12, 10e-12], charge_table=[[-1e-11, 5e-12, 1e-11]])
    with pytest.raises(model.ParameterError):
        parameters(charge_vtunes=[0.6, 0.5], charge_skews=skews, charge_table=[[-1e-11, 0.0, 1e-11]] * 2)
    with pytest.raises(model.ParameterError):
        parameters(charge_vtunes=[0.6], charge_skews=skews, charge_table=[[-1e-11, float("nan"), 1e-11]])


# FIRST PULSE AFTER ENABLE
def test_first_pulse_adds_its_charge_once_from_enable():
    # -40 ps of icp at 0.6 V and +20 ps at 1.1 V, so -10 ps at 0.85 V
    p = table_parameters(enable_charges=[-40e-12, 20e-12])
    assert model.enable_charge(p, 0.85) == pytest.approx(p.icp * -10e-12)
    assert model.enable_charge(p, 0.6) == pytest.approx(p.icp * -40e-12)

    def charges(from_enable, parameters_here):
        loop = model.Loop(parameters_here, vtune=0.85, from_enable=from_enable)
        loop.offset(50e-12)
        moved = []
        for _ in range(2):
            before = loop.filter.charge
            loop.cycle()
            moved.append(loop.filter.charge - before)
        return np.array(moved)

    plain = charges(False, p)
    enabled = charges(True, p)
    assert enabled[0] - plain[0] == pytest.approx(p.icp * -10e-12, rel=1e-3)
    # twice the charge moves twice as far, and a pump without the field moves as the plain run
    doubled = charges(True, table_parameters(enable_charges=[-80e-12, 40e-12]))
    assert doubled[0] - plain[0] == pytest.approx(p.icp * -20e-12, rel=1e-3)
    assert charges(True, table_parameters())[0] == pytest.approx(plain[0])


def test_first_pulse_moves_both_starts_the_same_way():
    p = table_parameters(enable_charges=[-40e-12, -40e-12])
    for step in (50e-12, -50e-12):
        plain = model.settle(p, step, cycles=5, vtune=0.85)
        enabled = model.settle(p, step, cycles=5, vtune=0.85, from_enable=True)
        # net down charge slows the oscillator, so fb comes later
        assert enabled[0] == pytest.approx(plain[0])
        assert enabled[2] > plain[2] + 1e-12


def test_garbled_enable_charges_fail():
    with pytest.raises(model.ParameterError):
        table_parameters(enable_charges=[1e-12])
    with pytest.raises(model.ParameterError):
        table_parameters(enable_charges=[1e-12, float("nan")])
    with pytest.raises(model.ParameterError):
        table_parameters(enable_charges=["one", 2e-12])
    with pytest.raises(model.ParameterError):
        parameters(enable_charges=[1e-12])
