import math
import os

import numpy as np
import pytest

from holm import measure, model, noise, spurs

CASES = os.path.join(os.path.dirname(__file__), "cases")


def parameters():
    return model.Parameters.load(os.path.join(CASES, "noise_parameters.json"))


# NARROWBAND MODULATION
def test_fm_spur():
    # 20 kHz peak deviation at 1 MHz: beta = 0.02, sidebands at beta / 2
    assert spurs.fm_beta(20e3, 1e6) == pytest.approx(0.02)
    assert spurs.spur_dbc(spurs.fm_beta(20e3, 1e6)) == pytest.approx(-40.0)
    assert spurs.spur_dbc(spurs.fm_beta(-20e3, 20e6)) == pytest.approx(-40.0 - 20 * math.log10(20))


def test_pm_spur_from_delay():
    beta = spurs.delay_beta(1e-12, 2e9)
    assert beta == pytest.approx(2 * math.pi * 2e-3)
    assert spurs.spur_dbc(beta) == pytest.approx(20 * math.log10(math.pi * 2e-3))


def test_sideband_of_a_modulated_carrier():
    # phase modulation of 0.01 rad peak; the spectrum's line at fc + fm sits at beta / 2
    samples = 4096
    time = np.arange(samples) / samples
    signal = np.cos(2 * math.pi * 256 * time + 0.01 * np.sin(2 * math.pi * 16 * time))
    spectrum = np.abs(np.fft.rfft(signal)) / (samples / 2)
    measured = 20 * math.log10(spectrum[256 + 16] / spectrum[256])
    assert spurs.spur_dbc(0.01) == pytest.approx(measured, abs=0.01)


def test_sum_of_magnitudes():
    assert spurs.sum_dbc([-40.0, -40.0]) == pytest.approx(-40 + 20 * math.log10(2))
    assert spurs.sum_dbc([-40.0, -50.0]) == pytest.approx(20 * math.log10(0.01 + 10 ** -2.5))
    assert spurs.sum_dbc([-50.0, -40.0]) == pytest.approx(spurs.sum_dbc([-40.0, -50.0]))


def test_garbled_levels_fail():
    with pytest.raises(spurs.SpurError):
        spurs.sum_dbc([])
    with pytest.raises(spurs.SpurError):
        spurs.sum_dbc([-40.0, float("nan")])
    with pytest.raises(spurs.SpurError):
        spurs.spur_dbc(0.0)
    with pytest.raises(spurs.SpurError):
        spurs.fm_beta(1e3, 0.0)


# REFERENCE SPUR
def test_ripple_fundamental_under_a_ramp():
    period = 10e-9
    time = np.linspace(0, 7 * period, 7001)
    ripple = 100e-6 * np.sin(2 * math.pi * time / period + 0.3) + 50e-6 * np.sin(4 * math.pi * time / period)
    value = 0.85 + 2e3 * time + ripple
    amplitude, slope = spurs.fundamental(time, value, period, 5)
    assert amplitude == pytest.approx(100e-6, rel=0.01)
    assert slope == pytest.approx(2e3, rel=0.01)


def test_reference_spur_from_ripple():
    # 100 MHz/V and 20 uV at 100 MHz: 2 kHz deviation, beta = 2e-5
    assert spurs.spur_dbc(spurs.fm_beta(100e6 * 20e-6, 100e6)) == pytest.approx(-100.0)


def test_garbled_waveform_fails():
    period = 10e-9
    time = np.linspace(0, 7 * period, 701)
    value = np.sin(2 * math.pi * time / period)
    value[100] = np.nan
    with pytest.raises(spurs.SpurError):
        spurs.fundamental(time, value, period, 5)
    with pytest.raises(spurs.SpurError):
        spurs.fundamental(time[:50], value[:50], period, 5)


# PATHS WITH THE LOOP
def measured(vosc=-100e6, vdd=0.0, delay=0.0, vdig=0.0, pump=0.0):
    pushing = {"vosc_hz_per_v": vosc, "vdd_hz_per_v": vdd}
    delays = {"vdig_s_per_v": vdig, "vdd_s_per_v": delay}
    transfer = {}
    for tag in ("1mhz", "20mhz"):
        for rail in ("vosc", "vdig"):
            transfer[f"{rail}_supply_{tag}"] = 0.025
            transfer[f"{rail}_bias_{tag}"] = 0.001
    return pushing, delays, transfer, {"charge_per_v": pump}


def test_oscillator_path_is_high_passed():
    p = parameters()
    levels = spurs.spur_levels(p, *measured())
    # 100 MHz/V on 0.5 mV of vosc is 50 kHz of deviation
    for frequency, tag in ((1e6, "1mhz"), (20e6, "20mhz")):
        open_loop = spurs.spur_dbc(50e3 / frequency)
        shaped = 20 * math.log10(abs(noise.oscillator_transfer(p, frequency)))
        assert levels[f"spur_{tag}_vosc_dbc"] == pytest.approx(open_loop + shaped)
        assert levels[f"spur_{tag}_vref_dbc"] == pytest.approx(open_loop + shaped + 20 * math.log10(0.04))
    assert levels["spur_1mhz_vosc_dbc"] < spurs.spur_dbc(50e3 / 1e6) - 3


def test_delay_path_follows_the_closed_loop():
    p = parameters()
    levels = spurs.spur_levels(p, *measured(vosc=0.0, delay=15e-12))
    beta = spurs.delay_beta(15e-12 * 0.02, 2e9)
    for frequency, tag in ((1e6, "1mhz"), (20e6, "20mhz")):
        gain = model.open_loop(p, frequency)
        expected = spurs.spur_dbc(beta * abs(gain / (1 + gain)))
        assert levels[f"spur_{tag}_delay_dbc"] == pytest.approx(expected)
    assert levels["spur_20mhz_delay_dbc"] < levels["spur_1mhz_delay_dbc"] - 10


def test_total_is_the_sum_of_the_paths():
    p = parameters()
    levels = spurs.spur_levels(p, *measured(vdd=0.25e6, delay=15e-12, vdig=1e-9, pump=50e-15))
    for tag in ("1mhz", "20mhz"):
        paths = [levels[f"spur_{tag}_{name}_dbc"] for name in spurs.PATHS]
        assert levels[f"supply_spur_{tag}_dbc"] == pytest.approx(spurs.sum_dbc(paths))
        assert levels[f"supply_spur_{tag}_dbc"] > max(paths)


# PUMP CHARGE AGAINST ITS SUPPLY
def test_pump_path_is_the_charge_as_a_phase_offset():
    p = parameters()
    # 1.4 fC a cycle for 20 mV is 70 fC/V; the loop cancels it with a phase
    # error of 1.4 fC over icp times the charge gain at the PFD
    levels = spurs.spur_levels(p, *measured(vosc=0.0, pump=70e-15))
    offset = 1.4e-15 / (p.icp * p.charge_gain)
    for frequency, tag in ((1e6, "1mhz"), (20e6, "20mhz")):
        gain = model.open_loop(p, frequency)
        expected = spurs.spur_dbc(spurs.delay_beta(offset, 2e9) * abs(gain / (1 + gain)))
        assert levels[f"spur_{tag}_pump_dbc"] == pytest.approx(expected)
    doubled = spurs.spur_levels(p, *measured(vosc=0.0, pump=-140e-15))
    assert doubled["spur_1mhz_pump_dbc"] == pytest.approx(levels["spur_1mhz_pump_dbc"] + 20 * math.log10(2))


def aligned_charges(before, after, drift=0.0):
    charges = np.concatenate([np.full(spurs.SUPPLY_BEFORE, before), np.full(spurs.SUPPLY_AFTER, after)])
    charges[-spurs.SUPPLY_READ:] += drift
    return charges


def test_supply_charge_change_in_both_directions():
    icp = 500e-6
    assert spurs.supply_charge_change(aligned_charges(-0.2e-15, 1.3e-15), icp) == pytest.approx(1.5e-15)
    assert spurs.supply_charge_change(aligned_charges(1.3e-15, -0.2e-15), icp) == pytest.approx(-1.5e-15)
    # the first cycles after the step are not read
    charges = aligned_charges(0.0, 1e-15)
    charges[spurs.SUPPLY_BEFORE:spurs.SUPPLY_BEFORE + 4] = 30e-15
    assert spurs.supply_charge_change(charges, icp) == pytest.approx(1e-15)


def test_supply_charge_change_fails_while_moving_or_garbled():
    icp = 500e-6
    # 0.15 ps of 500 uA is 0.075 fC
    assert spurs.supply_charge_change(aligned_charges(0.0, 1e-15, drift=0.07e-15), icp) == pytest.approx(1.07e-15)
    with pytest.raises(spurs.SpurError):
        spurs.supply_charge_change(aligned_charges(0.0, 1e-15, drift=0.1e-15), icp)
    before = aligned_charges(0.0, 1e-15)
    before[spurs.SUPPLY_BEFORE - 1] -= 0.5e-15
    with pytest.raises(spurs.SpurError):
        spurs.supply_charge_change(before, icp)
    with pytest.raises(spurs.SpurError):
        spurs.supply_charge_change(aligned_charges(0.0, 1e-15)[:-1], icp)
    garbled = aligned_charges(0.0, 1e-15)
    garbled[-2] = np.nan
    with pytest.raises(spurs.SpurError):
        spurs.supply_charge_change(garbled, icp)


def test_pump_moves_onto_its_own_stepped_supply():
    lines = ["vdd vdd 0 1.8", "xfilter vtune 0 filter",
             "xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp "
             "pump_out vdd 0 cp"]
    moved = spurs.pump_supply_netlist(lines, 1.8)
    assert moved[2].endswith(" pump_out vdd_pump 0 cp") and moved[:2] == lines[:2]
    source = moved[-1].split()
    assert source[:3] == ["vsupply_pump", "vdd_pump", "0"]
    points = [float(word.strip("pwl()")) for word in source[3:]]
    step = 2e-9 + (spurs.SUPPLY_BEFORE + 1) * 10e-9 - spurs.CYCLE_LEAD
    assert points == pytest.approx([0, 1.8, step, 1.8, step + spurs.PUSH_RAMP, 1.82])
    with pytest.raises(spurs.SpurError):
        spurs.pump_supply_netlist(lines[:2], 1.8)
    with pytest.raises(spurs.SpurError):
        spurs.pump_supply_netlist(lines + [lines[2]], 1.8)


# PHASE PATH FROM THE TOP LEVEL
def test_phase_path_follows_the_top_level():
    statements = spurs.top_level_lines(os.path.join(CASES, "spurs_top.spice"))
    lines, rail, pfd_rail = spurs.phase_path(statements)
    assert (rail, pfd_rail) == ("vdig", "vdd")
    assert "xdiv10 clk1g fb phase4 phase3 phase2 phase1 phase0 vdig 0 div10" in lines
    assert any(line.startswith("xbleed0 vdig 0 0") for line in lines)
    assert "cw_fb fb 0 30f" in lines and not any(line.startswith("cw_vtune") for line in lines)
    assert not any("regulator" in line for line in lines)
    assert lines[-1] == "vpfd_en pfd_en vdd 0"


def test_phase_path_without_a_divider_fails():
    statements = [line for line in spurs.top_level_lines(os.path.join(CASES, "spurs_top.spice"))
                  if not line.startswith("xc2c")]
    with pytest.raises(spurs.SpurError):
        spurs.phase_path(statements)


def test_phase_path_on_two_rails_fails():
    statements = [line.replace("vdig vss c2c", "vdd vss c2c")
                  for line in spurs.top_level_lines(os.path.join(CASES, "spurs_top.spice"))]
    with pytest.raises(spurs.SpurError):
        spurs.phase_path(statements)


# PUSHING
def stepped_sine(ends, steps, frequency=2e9, step=5e-12):
    """A sine whose frequency jumps by STEPS (Hz) at ENDS[:-1]."""
    time = np.arange(0, ends[-1] + 1e-9, step)
    instantaneous = np.full(time.shape, frequency)
    for at, jump in zip(ends[:-1], steps):
        instantaneous = instantaneous + jump * (time >= at)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(0.5 * (instantaneous[1:] + instantaneous[:-1]) * step)])
    return time, np.sin(phase)


def test_pushing_steps_in_both_directions():
    ends = [50e-9, 70e-9, 90e-9, 110e-9]
    time, signal = stepped_sine(ends, [5e3, -2.5e6, 1e6])
    frequency, changes = spurs.step_changes(time, signal, ends)
    assert frequency == pytest.approx(2e9, abs=1e3)
    assert changes[0] == pytest.approx(5e3, abs=1e3)
    assert changes[1] == pytest.approx(-2.5e6, rel=0.01)
    assert changes[2] == pytest.approx(1e6, rel=0.01)


def test_pushing_without_crossings_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        spurs.step_changes(time, np.ones_like(time), [50e-9, 70e-9])


def test_pushing_run_shared_between_callers(monkeypatch, tmp_path):
    from types import SimpleNamespace
    runs = []
    monkeypatch.setattr(spurs, "_PUSHING", {})
    monkeypatch.setattr(spurs, "_measure_pushing",
                        lambda p, folder, code, vdd, timings: runs.append(folder) or {"vdd_hz_per_v": -0.7e6})
    point = SimpleNamespace(band=3, vlock=0.86)
    first = spurs.oscillator_pushing(point, str(tmp_path / "noise"), 26, 1.8, {})
    first["vdd_hz_per_v"] = 0.0
    second = spurs.oscillator_pushing(point, str(tmp_path / "spurs"), 26, 1.8, {})
    assert second["vdd_hz_per_v"] == -0.7e6 and len(runs) == 1
    spurs.oscillator_pushing(point, str(tmp_path / "spurs"), 27, 1.8, {})
    spurs.oscillator_pushing(SimpleNamespace(band=3, vlock=0.87), str(tmp_path / "spurs"), 26, 1.8, {})
    assert len(runs) == 3
