import os
import re

import numpy as np
import pytest

from holm import model, operating, spice

LEVELS = {"vvar0": 0.64, "vvar1": 0.83, "vvar2": 1.07, "vmid": 0.85, "vcal_lo": 0.60, "vcal_hi": 1.10}


def rising(top=1.0, dead=0):
    """Amplitudes rising by 1/64 of TOP a code, with the lowest DEAD codes not running."""
    return [0.0 if code < dead else top * (code + 1) / 64 for code in range(64)]


def sweep_wave(codes, amplitudes, step=10e-12, frequency=2e9):
    """The tank of one code group: each code's amplitude reached at once after its change."""
    ends = operating.code_ends(len(codes))
    time = np.arange(0, ends[-1] + step / 2, step)
    envelope = np.full(time.shape, amplitudes[0])
    for end, amplitude in zip(ends, amplitudes[1:]):
        envelope[time > end] = amplitude
    return time, envelope * np.sin(2 * np.pi * frequency * time + 0.3)


# TAIL CODE

def table(values, codes=range(64)):
    return {code: values[code] for code in codes}


def test_windows_step_down_from_their_top():
    assert operating.window_codes(operating.FIRST_TOP) == list(range(39, 11, -1))
    assert operating.window_codes(70) == list(range(63, 63 - operating.WINDOW, -1))
    assert operating.window_codes(3) == [3, 2, 1, 0]


def test_next_window_follows_the_target():
    values = rising()
    # 0.6 V lies at code 37, just above codes 20 to 35
    assert operating.next_window(table(values, range(20, 36))) == 35 + operating.WINDOW
    assert operating.next_window(table(values, range(20, 52))) is None
    # 0.6 V at code 18 with twice the gain, just below them
    assert operating.next_window(table(rising(top=2.0), range(20, 36))) == 19
    assert operating.next_window(table(rising(top=2.0), range(4, 36))) is None
    # the array's own ends enclose
    assert operating.next_window(table(rising(top=0.55), range(48, 64))) is None


def test_pick_code_nearest_the_target():
    # 0.6 V lies between code 37 (0.59375) and 38 (0.609375), nearer 37
    assert operating.pick_code(table(rising())) == 37
    assert operating.pick_code(table(rising(), range(30, 46))) == 37
    assert operating.pick_code(table(rising(top=0.8), range(36, 52))) == 47
    assert operating.pick_code(table(rising(top=1.2, dead=10), range(20, 36))) == 31


def test_pick_code_refuses_an_open_gapped_garbled_or_unreachable_sweep():
    with pytest.raises(operating.OperatingError):
        operating.pick_code(table(rising(), range(20, 36)))
    with pytest.raises(operating.OperatingError):
        operating.pick_code(table(rising(), [30, 31, 33, 34, 35, 36, 37, 38, 39]))
    with pytest.raises(operating.OperatingError):
        operating.pick_code({})
    with pytest.raises(operating.OperatingError):
        operating.pick_code(table(rising()[:40] + [float("nan")] + rising()[41:]))
    with pytest.raises(operating.OperatingError):
        operating.pick_code(table([-value for value in rising()]))
    # the top code gives 0.5 V, 17 % short of 0.6 V: calibration would fail
    with pytest.raises(operating.OperatingError):
        operating.pick_code(table(rising(top=0.5), range(48, 64)))


def test_code_amplitudes_read_each_dwell():
    codes = operating.window_codes(51)
    amplitudes = [0.3 + 0.01 * index for index in range(len(codes))]
    time, tank = sweep_wave(codes, amplitudes)
    read = operating.code_amplitudes(time, tank, codes)
    assert sorted(read) == sorted(codes)
    for code, amplitude in zip(codes, amplitudes):
        assert read[code] == pytest.approx(amplitude, rel=2e-3)


def test_a_dying_tank_reads_zero():
    codes = [5, 4]
    ends = operating.code_ends(2)
    time = np.arange(0, ends[-1] + 5e-12, 10e-12)
    # 0.3 V, then falling by half every 2 ns after the step to code 4
    envelope = np.where(time > ends[0], 0.3 * 0.5 ** ((time - ends[0]) / 2e-9), 0.3)
    read = operating.code_amplitudes(time, envelope * np.sin(2 * np.pi * 2e9 * time), codes)
    assert read[5] == pytest.approx(0.3, rel=2e-3)
    assert read[4] == 0.0


def test_code_amplitudes_refuse_a_short_run():
    codes = operating.window_codes(operating.FIRST_TOP)
    time, tank = sweep_wave(codes, [0.5] * len(codes))
    keep = time < operating.code_ends(len(codes))[-1] - 20e-9
    with pytest.raises(operating.OperatingError):
        operating.code_amplitudes(time[keep], tank[keep], codes)


def test_code_deck_steps_each_bit_down_the_group():
    text = operating.code_deck(1.8, 3, LEVELS, [3, 2, 1])
    ends = operating.code_ends(3)
    assert f"vcode0 code0_drive 0 pwl(0 1.8 {ends[0]:.5g} 1.8 {ends[0] + operating.EDGE:.5g} 0.0 " \
           f"{ends[1]:.5g} 0.0 {ends[1] + operating.EDGE:.5g} 1.8)" in text
    assert f"vcode1 code1_drive 0 pwl(0 1.8 {ends[1]:.5g} 1.8 {ends[1] + operating.EDGE:.5g} 0.0)" in text
    assert "vcode5 code5_drive 0 pwl(0 0.0)" in text
    assert "rcode0 code0_drive code0 50" in text
    assert "vvvar2 vvar2 0 1.070000" in text and "vtune vtune 0 0.850000" in text
    assert f".tran 1e-11 {ends[-1]:.5g}" in text


def run_table(values, jobs_seen):
    def run_all(jobs):
        assert len(jobs) == 1
        for name, text, folder in jobs:
            jobs_seen.append(name)
            codes = [int(code) for code in re.findall(r"^\* codes (.*)$", text, re.MULTILINE)[0].split()]
            time, tank = sweep_wave(codes, [values[code] for code in codes])
            os.makedirs(folder, exist_ok=True)
            np.savetxt(os.path.join(folder, "waves"), np.column_stack([time, tank]))
    return run_all


def test_tail_code_in_one_window(tmp_path):
    values = rising(top=1.2, dead=8)
    seen = []
    code, amplitudes = operating.tail_code(1.8, 3, LEVELS, str(tmp_path), run_table(values, seen))
    assert seen == ["codes0"]
    assert code == 31
    assert sorted(amplitudes) == list(range(12, 40))
    assert amplitudes[31] == pytest.approx(values[31], rel=2e-3)


def test_tail_code_moves_up_and_down(tmp_path):
    seen = []
    code, amplitudes = operating.tail_code(1.8, 3, LEVELS, str(tmp_path / "up"), run_table(rising(top=0.7), seen))
    assert seen == ["codes0", "codes1"]
    assert code == 54
    assert sorted(amplitudes) == list(range(12, 64))
    seen = []
    code, amplitudes = operating.tail_code(1.8, 3, LEVELS, str(tmp_path / "down"),
                                           run_table(rising(top=4.0, dead=2), seen))
    assert seen == ["codes0", "codes1"]
    assert code == 9
    assert sorted(amplitudes) == list(range(0, 40))


def test_tail_code_fails_when_no_code_reaches(tmp_path):
    with pytest.raises(operating.OperatingError):
        operating.tail_code(1.8, 3, LEVELS, str(tmp_path), run_table(rising(top=0.4), []))


# GAIN TRIM

def test_trim_at_the_reference_gain_is_nominal():
    kvco, trim = operating.trim_from_frequencies(1.975e9, 1.975e9 + model.KVCO_REFERENCE * 0.5, LEVELS)
    assert kvco == pytest.approx(model.KVCO_REFERENCE)
    assert trim == model.TRIM_NOMINAL


def test_trim_rises_as_the_gain_falls():
    # three pump steps less gain needs three codes more current
    kvco = model.KVCO_REFERENCE / model.TRIM_STEP ** 3
    found, trim = operating.trim_from_frequencies(2e9 - 0.25 * kvco, 2e9 + 0.25 * kvco, LEVELS)
    assert found == pytest.approx(kvco)
    assert trim == model.TRIM_NOMINAL + 3

    # ten steps more gain, read over 0.5 V and over twice that span
    kvco = model.KVCO_REFERENCE * model.TRIM_STEP ** 10
    assert operating.trim_from_frequencies(2e9 - 0.25 * kvco, 2e9 + 0.25 * kvco, LEVELS)[1] == model.TRIM_NOMINAL - 10
    wide = dict(LEVELS, vcal_lo=0.35, vcal_hi=1.35)
    found, trim = operating.trim_from_frequencies(2e9 - 0.25 * kvco, 2e9 + 0.25 * kvco, wide)
    assert found == pytest.approx(kvco / 2)
    assert trim == model.TRIM_NOMINAL - 10 + 25


def test_trim_follows_the_lock_voltage():
    # The same secant, with 2 GHz a quarter volt below the taps' middle, reads
    # 2.3 % less gain, which is most of a code.
    kvco = model.KVCO_REFERENCE
    centred = operating.trim_from_frequencies(2e9 - 0.25 * kvco, 2e9 + 0.25 * kvco, LEVELS)[1]
    below = operating.trim_from_frequencies(2e9, 2e9 + 0.5 * kvco, LEVELS)[1]
    above = operating.trim_from_frequencies(2e9 - 0.5 * kvco, 2e9, LEVELS)[1]
    assert (below, centred, above) == (model.TRIM_NOMINAL + 1, model.TRIM_NOMINAL, model.TRIM_NOMINAL - 1)


def test_trim_refuses_swapped_or_missing_figures():
    with pytest.raises(operating.OperatingError):
        operating.trim_from_frequencies(2.0e9, 1.95e9, LEVELS)
    with pytest.raises(operating.OperatingError):
        operating.trim_from_frequencies(1.95e9, float("nan"), LEVELS)
    with pytest.raises(operating.OperatingError):
        operating.trim_from_frequencies(1.95e9, 2.0e9, {"vcal_lo": 0.60})
    with pytest.raises(operating.OperatingError):
        operating.trim_from_frequencies(1.95e9, 2.0e9, dict(LEVELS, vcal_lo=1.10, vcal_hi=0.60))


# SIGN-OFF RUNS

def test_signoff_is_told_by_its_own_variables(monkeypatch):
    for name in spice.SIGNOFF_MARKS + ("SIGNOFF_DIR",):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    assert not spice.run_by_signoff()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert spice.run_by_signoff()
    monkeypatch.delenv("SIGNOFF_SEED")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert spice.run_by_signoff()
