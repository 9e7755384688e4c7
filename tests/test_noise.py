import math
import os

import numpy as np
import pytest

from holm import measure, model, noise

CASES = os.path.join(os.path.dirname(__file__), "cases")
CARRIER = 2e9


def parameters():
    return model.Parameters.load(os.path.join(CASES, "noise_parameters.json"))


# JITTER INTEGRATION
def test_flat_spectrum():
    frequency = np.logspace(3, 8, 11)
    level = np.full(frequency.shape, -100.0)
    expected = math.sqrt(2 * 1e-10 * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(7.117e-12, rel=1e-3)


def test_falling_spectrum():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade
    frequency = np.logspace(4, math.log10(4e7), 30)
    level = -100 - 20 * np.log10(frequency / 1e6)
    area = 1e-10 * 1e12 * (1 / 1e4 - 1 / 4e7)
    expected = math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    assert noise.integrated_jitter(frequency, level, CARRIER) == pytest.approx(expected, rel=2e-3)


def test_band_edges_count():
    frequency = np.logspace(3, 8, 51)
    level = np.where(frequency > 40e6, -60.0, -120.0)
    inside = noise.integrated_jitter(frequency, level, CARRIER)
    assert inside < 1.2 * math.sqrt(2 * 1e-12 * 40e6) / (2 * math.pi * CARRIER)


def test_spectrum_short_of_the_band_fails():
    frequency = np.logspace(5, 8, 10)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, np.full(10, -100.0), CARRIER)


def test_garbled_spectrum_fails():
    frequency = np.logspace(3, 8, 10)
    level = np.full(10, -100.0)
    level[4] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, level, CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency[::-1], np.full(10, -100.0), CARRIER)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(frequency, np.full(9, -100.0), CARRIER)


def test_dbc_is_half_the_phase_psd():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)
    assert noise.reference_psd([1e4])[0] == pytest.approx(2e-15)


# IMPULSE SENSITIVITY
def lc_waveform(kicks, charge, capacitance=1e-12, amplitude=0.5, frequency=CARRIER, step=2e-12, stop=None):
    """A lossless LC tank, v = A sin(w t), with charge kicks; the state rotates exactly between kicks."""
    omega = 2 * math.pi * frequency
    stop = stop or kicks[-1] + 20 / frequency
    time = np.arange(0, stop, step)
    value = np.empty_like(time)
    state = np.array([0.0, amplitude])          # v, (dv/dt) / w
    last = 0.0
    position = 0
    for boundary in list(kicks) + [stop + step]:
        chosen = (time >= last) & (time < boundary)
        elapsed = time[chosen] - last
        value[chosen] = state[0] * np.cos(omega * elapsed) + state[1] * np.sin(omega * elapsed)
        span = boundary - last
        state = np.array([state[0] * math.cos(omega * span) + state[1] * math.sin(omega * span),
                          -state[0] * math.sin(omega * span) + state[1] * math.cos(omega * span)])
        state[0] += charge / capacitance
        last = boundary
        position += 1
    return time, value


def test_sine_gives_cosine_sensitivity():
    period = 1 / CARRIER
    kicks = [5e-9 + index * 12 * period + (index + 0.5) * period / 16 for index in range(16)]
    charge, capacitance, amplitude = 0.5e-15, 1e-12, 0.5
    time, value = lc_waveform(kicks, charge, capacitance, amplitude)
    phases, sensitivity = noise.impulse_sensitivity(time, value, kicks, charge)
    expected = np.cos(phases) / (capacitance * amplitude)
    assert np.allclose(phases, (np.arange(16) + 0.5) * 2 * math.pi / 16, atol=0.1)
    assert np.allclose(sensitivity, expected, atol=0.02 * np.max(np.abs(expected)))
    # largest advance next to the rising crossing, largest delay next to the falling one
    assert sensitivity[0] > 0.95 / (capacitance * amplitude)
    assert sensitivity[8] < -0.95 / (capacitance * amplitude)


def test_negative_kick_reads_the_same_sensitivity():
    period = 1 / CARRIER
    kicks = [5e-9 + index * 12 * period + (index + 0.5) * period / 8 for index in range(8)]
    time, value = lc_waveform(kicks, -0.5e-15)
    _, sensitivity = noise.impulse_sensitivity(time, value, kicks, -0.5e-15)
    _, reference = noise.impulse_sensitivity(*lc_waveform(kicks, 0.5e-15), kicks, 0.5e-15)
    assert np.allclose(sensitivity, reference, rtol=0.03, atol=0.01 * np.max(np.abs(reference)))


def test_kick_without_crossings_after_it_fails():
    period = 1 / CARRIER
    kicks = [5e-9 + index * 12 * period for index in range(6)]
    time, value = lc_waveform(kicks, 5e-15, stop=kicks[-1] + 3 * period)
    with pytest.raises(measure.MeasurementError):
        noise.impulse_sensitivity(time, value, kicks, 5e-15)


def test_zero_charge_fails():
    with pytest.raises(measure.MeasurementError):
        noise.impulse_sensitivity(np.arange(10.0), np.sin(np.arange(10.0)), [1, 2, 3, 4], 0.0)


# OSCILLATOR NOISE FROM SENSITIVITY AND SOURCES
def test_white_noise_with_flat_sensitivity():
    sensitivity = np.full(8, 2e12)
    white = np.full(8, 1e-22)
    white_psd, flicker_psd = noise.oscillator_psd([1e6], sensitivity, white, np.zeros(8))
    assert white_psd[0] == pytest.approx(4e24 * 1e-22 / (2 * math.pi * 1e6) ** 2)
    assert flicker_psd[0] == 0


def test_flicker_of_a_symmetric_sensitivity_cancels():
    phases = np.arange(16) * 2 * math.pi / 16
    sensitivity = 1e12 * np.cos(phases)
    _, flicker_psd = noise.oscillator_psd([1e5], sensitivity, np.zeros(16), np.full(16, 1e-20))
    assert flicker_psd[0] == pytest.approx(0, abs=1e-30)
    offset = sensitivity + 0.5e12
    _, flicker_psd = noise.oscillator_psd([1e5], offset, np.zeros(16), np.full(16, 1e-20))
    assert flicker_psd[0] == pytest.approx((0.5e12) ** 2 * 1e-20 / 1e5 / (2 * math.pi * 1e5) ** 2)


def test_negative_density_fails():
    with pytest.raises(noise.NoiseError):
        noise.oscillator_psd([1e6], np.ones(4), np.array([1, 1, -1, 1.0]), np.zeros(4))
    with pytest.raises(noise.NoiseError):
        noise.oscillator_psd([1e6], np.ones(4), np.ones(5), np.zeros(4))


def test_tank_noise_log():
    with open(os.path.join(CASES, "noise_tank_log.txt")) as handle:
        flicker, white = noise.parse_noise_blocks(handle.read(), 2)
    assert flicker == pytest.approx([1e-20, 2e-20], rel=1e-6)
    assert white == pytest.approx([2e-22, 4e-22])


def test_tank_noise_log_missing_point_fails():
    with open(os.path.join(CASES, "noise_tank_log_garbled.txt")) as handle:
        text = handle.read()
    with pytest.raises(noise.NoiseError):
        noise.parse_noise_blocks(text, 2)


# LOOP SHAPING
def test_transfers_at_the_ends():
    p = parameters()
    assert abs(noise.reference_transfer(p, 1e3)) == pytest.approx(p.n, rel=1e-3)
    assert abs(noise.reference_transfer(p, 40e6)) < 0.1 * p.n
    assert abs(noise.oscillator_transfer(p, 1e3)) < 1e-3
    assert abs(noise.oscillator_transfer(p, 40e6)) == pytest.approx(1, abs=0.05)


def test_vtune_noise_becomes_frequency_noise():
    p = parameters()
    # 10 nV/rtHz on vtune at 100 MHz/V is 1 Hz/rtHz, so S_phi = 1 / f^2
    assert noise.vtune_phase_psd(p, [1e3], [1e-16])[0] == pytest.approx(1e-6)


def test_tail_code_nearest_target():
    p = parameters()
    assert noise.tail_code(p) == noise.DEFAULT_CODE
    p.amplitude_codes = [0.3 + 0.01 * code for code in range(64)]
    assert noise.tail_code(p) == 30


# PUMP DUTY
def test_pump_noise_scales_with_its_duty():
    # slow noise by the square of the duty, the broadband floor by the duty
    assert noise.pump_average_psd([1e-20], 1e-22, 0.02)[0] == pytest.approx(4e-4 * 1e-20 + 0.02 * 1e-22)
    with pytest.raises(noise.NoiseError):
        noise.pump_average_psd([1e-20], 1e-22, 0.0)


def test_silent_source_integrates_to_zero():
    frequency = np.logspace(3, 8, 11)
    assert noise.jitter_from_psd(frequency, np.zeros(11), CARRIER) == 0.0
    with pytest.raises(noise.NoiseError):
        noise.jitter_from_psd(frequency, -np.ones(11), CARRIER)
    assert noise.dbc(0.0) == pytest.approx(-300.0)
