import math

import numpy as np
import pytest

from holm import ripple

F_RIPPLE = 1e6
CARRIER = 2e9


def supply(peak, phase, time, offset=1.5, drift=0.0):
    return offset + drift * time + peak * np.sin(2 * math.pi * F_RIPPLE * time + phase)


def fm_tank(deviation, time, modulation=F_RIPPLE, phase=0.0):
    """A tank whose frequency is CARRIER + DEVIATION sin(w t + PHASE)."""
    angle = 2 * math.pi * modulation * time + phase
    return 0.6 * np.sin(2 * math.pi * CARRIER * time - deviation / modulation * np.cos(angle))


# SINE FIT
def test_sine_of_known_peak_and_phase():
    time = np.linspace(0, 2e-6, 4001)
    fit = ripple.sine_fit(time, supply(7e-3, math.radians(30), time), F_RIPPLE)
    assert fit["peak"] == pytest.approx(7e-3, rel=1e-6)
    assert fit["in_phase"] == pytest.approx(7e-3 * math.cos(math.radians(30)), rel=1e-6)
    assert fit["quadrature"] == pytest.approx(7e-3 * math.sin(math.radians(30)), rel=1e-6)
    assert fit["offset"] == pytest.approx(1.5, abs=1e-9)


def test_half_period_under_a_drift():
    # 100 to 600 ns of a 1 MHz ripple with 10 mV/us of settling drift
    time = np.linspace(100e-9, 600e-9, 2001)
    fit = ripple.sine_fit(time, supply(2e-3, 0.0, time, drift=1e4), F_RIPPLE)
    assert fit["peak"] == pytest.approx(2e-3, rel=1e-4)
    assert fit["drift"] == pytest.approx(1e4, rel=1e-4)


def test_factor_two_and_swapped_sign():
    time = np.linspace(0, 1e-6, 2001)
    single = ripple.sine_fit(time, supply(5e-3, 0.0, time), F_RIPPLE)
    double = ripple.sine_fit(time, supply(10e-3, 0.0, time), F_RIPPLE)
    inverted = ripple.sine_fit(time, supply(-5e-3, 0.0, time), F_RIPPLE)
    assert double["peak"] / single["peak"] == pytest.approx(2.0, rel=1e-6)
    assert single["in_phase"] == pytest.approx(5e-3, rel=1e-6)
    assert inverted["in_phase"] == pytest.approx(-5e-3, rel=1e-6)


def test_other_frequencies_stay_out():
    # a 100 MHz reference ripple, five times the fitted 20 MHz, over whole periods
    time = np.linspace(0, 200e-9, 20001)
    value = 3e-3 * np.sin(2 * math.pi * 20e6 * time) + 50e-3 * np.sin(2 * math.pi * 100e6 * time)
    assert ripple.sine_fit(time, value, 20e6, average=10e-9)["peak"] == pytest.approx(3e-3, rel=1e-3)


def test_short_or_garbled_windows_fail():
    time = np.linspace(0, 1e-6, 2001)
    value = supply(5e-3, 0.0, time)
    with pytest.raises(ripple.RippleError):
        ripple.sine_fit(time, value, F_RIPPLE, start=0, stop=0.4e-6)
    with pytest.raises(ripple.RippleError):
        ripple.sine_fit(time[:10], value[:10], 1e9)
    with pytest.raises(ripple.RippleError):
        ripple.sine_fit(time, np.where(time > 0.5e-6, np.nan, value), F_RIPPLE)
    with pytest.raises(ripple.RippleError):
        ripple.sine_fit(time[::-1], value, F_RIPPLE)
    with pytest.raises(ripple.RippleError):
        ripple.sine_fit(time, value[:-1], F_RIPPLE)
    with pytest.raises(ripple.RippleError):
        ripple.sine_fit(time, value, 0.0)


# TANK DEVIATION
def test_deviation_of_an_fm_tank():
    # 50 kHz peak at 1 MHz over half a period, sampled 50 times a cycle
    time = np.arange(0, 602e-9, 10e-12)
    fit = ripple.deviation(time, fm_tank(50e3, time), F_RIPPLE, start=100e-9, stop=600e-9)
    assert fit["peak"] == pytest.approx(50e3, rel=0.01)
    assert fit["in_phase"] == pytest.approx(50e3, rel=0.01)
    assert fit["offset"] == pytest.approx(CARRIER, rel=1e-6)


def test_deviation_sign_and_scale():
    time = np.arange(0, 252e-9, 10e-12)
    window = {"start": 50e-9, "stop": 250e-9}
    low = ripple.deviation(time, fm_tank(200e3, time, modulation=20e6), 20e6, **window)
    high = ripple.deviation(time, fm_tank(400e3, time, modulation=20e6), 20e6, **window)
    falling = ripple.deviation(time, fm_tank(200e3, time, modulation=20e6, phase=math.pi), 20e6, **window)
    assert high["peak"] / low["peak"] == pytest.approx(2.0, rel=0.01)
    assert low["in_phase"] == pytest.approx(200e3, rel=0.01)
    assert falling["in_phase"] == pytest.approx(-200e3, rel=0.01)


def test_deviation_under_a_reference_spur():
    # 500 kHz of 100 MHz modulation, as the dividers' kickback gives, beside 50 kHz at 1 MHz
    time = np.arange(0, 702e-9, 10e-12)
    tank = 0.6 * np.sin(2 * math.pi * CARRIER * time - 50e3 / F_RIPPLE * np.cos(2 * math.pi * F_RIPPLE * time)
                        - 500e3 / 100e6 * np.cos(2 * math.pi * 100e6 * time))
    fit = ripple.deviation(time, tank, F_RIPPLE, start=200e-9, stop=700e-9, average=10e-9)
    assert fit["in_phase"] == pytest.approx(50e3, rel=0.01)


def test_boxcar_keeps_a_line_and_refuses_a_long_average():
    time = np.linspace(0, 100e-9, 10001)
    centre, averaged = ripple.boxcar(time, 2.0 + 1e6 * time + 0.1 * np.sin(2 * math.pi * 100e6 * time), 10e-9)
    assert np.allclose(averaged, 2.0 + 1e6 * centre, atol=1e-6)
    with pytest.raises(ripple.RippleError):
        ripple.boxcar(time, time, 200e-9)


def test_deviation_needs_a_running_tank():
    time = np.arange(0, 600e-9, 10e-12)
    with pytest.raises(ripple.RippleError):
        ripple.deviation(time, np.full(time.size, 1e-3), F_RIPPLE)
    with pytest.raises(ripple.RippleError):
        ripple.deviation(time[:3000], fm_tank(50e3, time[:3000]), F_RIPPLE)


# SIDEBAND
def test_tank_spur():
    # 20 kHz at 1 MHz: beta = 0.02, sideband at beta / 2
    assert ripple.tank_spur_dbc(20e3, 1e6) == pytest.approx(-40.0)
    assert ripple.tank_spur_dbc(-40e3, 1e6) == pytest.approx(-40.0 + 20 * math.log10(2))
    assert ripple.tank_spur_dbc(20e3, 20e6) == pytest.approx(-40.0 - 20 * math.log10(20))
    with pytest.raises(ripple.RippleError):
        ripple.tank_spur_dbc(0.0, 1e6)
    with pytest.raises(ripple.RippleError):
        ripple.tank_spur_dbc(20e3, 0.0)
