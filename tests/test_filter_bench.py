import importlib.util
import os
import sys

import numpy as np
import pytest

from holm import blocks, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
SPEC = importlib.util.spec_from_file_location("filter_bench", os.path.join(ROOT, "benches", "filter.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = os.path.join(ROOT, "tests", "cases")
R1, C1, C2 = 6480.0, 83.5e-12, 3.35e-12


def sweep():
    return np.logspace(3, 9, 6 * bench.AC_POINTS + 1)


def ideal(frequency, r1=R1, c1=C1, c2=C2):
    s = 2j * np.pi * frequency
    return 1 / (s * c2 + s * c1 / (1 + s * r1 * c1))


def corners(r1=R1, c1=C1, c2=C2):
    return 1 / (2 * np.pi * r1 * c1), (c1 + c2) / (2 * np.pi * r1 * c1 * c2)


def table(path, frequency, impedance):
    admittance = 1 / impedance
    np.savetxt(path, np.column_stack([frequency, admittance.real, frequency, admittance.imag]))


# IMPEDANCE FIT
@pytest.mark.parametrize("r1, c1, c2", [(R1, C1, C2), (R1, C1, 6.8e-12), (3240.0, 40e-12, 2e-12)])
def test_fit_of_an_ideal_network(r1, c1, c2):
    total, zero, pole = bench.fit_impedance(sweep(), ideal(sweep(), r1, c1, c2))
    assert total == pytest.approx(c1 + c2, rel=1e-6)
    assert (zero, pole) == pytest.approx(corners(r1, c1, c2), rel=1e-6)
    assert bench.network(total, zero, pole) == pytest.approx((r1, c1, c2), rel=1e-6)


def test_present_filter_meets_and_c2_fault_misses_the_rows():
    _, zero, pole = bench.fit_impedance(sweep(), ideal(sweep()))
    assert zero == pytest.approx(0.2941e6, rel=1e-3) and zero < 0.8833e6
    assert pole == pytest.approx(7.626e6, rel=1e-3) and pole > 6.625e6
    _, zero, pole = bench.fit_impedance(sweep(), ideal(sweep(), c2=C2 + 3.4e-12))
    assert pole == pytest.approx(3.933e6, rel=1e-3) and pole < 6.625e6


def test_doubled_parts_move_the_corners_by_two():
    _, zero, pole = bench.fit_impedance(sweep(), ideal(sweep()))
    _, zero_r, pole_r = bench.fit_impedance(sweep(), ideal(sweep(), r1=2 * R1))
    assert (zero_r, pole_r) == pytest.approx((zero / 2, pole / 2), rel=1e-6)
    _, zero_c, _ = bench.fit_impedance(sweep(), ideal(sweep(), c1=2 * C1))
    assert zero_c == pytest.approx(zero / 2, rel=1e-6)


def test_an_impedance_off_by_two_in_part_of_the_sweep_fails():
    frequency = sweep()
    impedance = ideal(frequency)
    impedance[frequency > 20e6] *= 2
    with pytest.raises(bench.FilterError):
        bench.fit_impedance(frequency, impedance)


def test_a_plain_capacitor_fails():
    frequency = sweep()
    with pytest.raises(bench.FilterError):
        bench.fit_impedance(frequency, 1 / (2j * np.pi * frequency * C1))


def test_a_pole_outside_the_sweep_fails():
    frequency = np.logspace(3, 7, 4 * bench.AC_POINTS + 1)
    with pytest.raises(bench.FilterError):
        bench.fit_impedance(frequency, ideal(frequency))


@pytest.mark.parametrize("cut", ["short", "nan", "order"])
def test_a_garbled_impedance_fails(cut):
    frequency, impedance = sweep(), ideal(sweep())
    if cut == "short":
        frequency, impedance = frequency[:10], impedance[:10]
    elif cut == "nan":
        impedance[40] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(bench.FilterError):
        bench.fit_impedance(frequency, impedance)


# AC TABLE
def test_table_reads_back(tmp_path):
    table(tmp_path / "waves", sweep(), ideal(sweep()))
    frequency, impedance = bench.read_impedance(str(tmp_path / "waves"))
    assert frequency == pytest.approx(sweep())
    assert impedance == pytest.approx(ideal(sweep()), rel=1e-9)


def test_garbled_table_fails():
    with pytest.raises(bench.FilterError):
        bench.read_impedance(os.path.join(CASES, "filter_ac_garbled.txt"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.FilterError):
        bench.read_impedance(str(tmp_path / "waves"))


def test_table_of_an_inductive_network_fails(tmp_path):
    table(tmp_path / "waves", sweep(), np.conj(ideal(sweep())))
    with pytest.raises(bench.FilterError):
        bench.read_impedance(str(tmp_path / "waves"))


def test_table_with_one_pair_of_columns_fails(tmp_path):
    np.savetxt(tmp_path / "waves", np.column_stack([sweep(), np.ones(sweep().size)]))
    with pytest.raises(bench.FilterError):
        bench.read_impedance(str(tmp_path / "waves"))


def test_ac_deck_on_an_ideal_filter(tmp_path):
    # the bench's own deck through ngspice, with ideal parts in place of the kit's
    header = [".subckt filter vtune vss", f"r1 vtune zero {R1}", f"c1 zero vss {C1}", "c2 vtune vss 0.1p", ".ends"]
    spice.run("ac", bench.ac_deck(0.85, C2 - 0.1e-12), folder=str(tmp_path), header=header)
    total, zero, pole = bench.fit_impedance(*bench.read_impedance(str(tmp_path / "waves")))
    assert total == pytest.approx(C1 + C2, rel=1e-4)
    assert (zero, pole) == pytest.approx(corners(), rel=1e-4)


# LOCK POINT
def test_lock_point_of_a_known_line():
    points = [(0.60, 1.975e9), (0.85, 2.0e9), (1.10, 2.025e9)]
    assert bench.lock_point(points, 0.60, 1.10) == pytest.approx((0.85, 100e6))
    assert bench.lock_point(points[::-1], 0.60, 1.10) == pytest.approx((0.85, 100e6))


def test_lock_point_outside_the_calibration_levels_fails():
    points = [(0.60, 2.06e9), (0.85, 2.085e9), (1.10, 2.11e9)]
    with pytest.raises(bench.FilterError):
        bench.lock_point(points, 0.60, 1.10)


# SETTLED READINGS
def tank(frequency, stop=40e-9, chirp=0.0):
    time = np.arange(0, stop, 5e-12)
    return time, np.sin(2 * np.pi * frequency * time * (1 + chirp * time / stop))


def test_steady_tank_is_read():
    time, value = tank(2.0e9)
    assert bench.settled_frequency(time, value, 30e-9, 36e-9) == pytest.approx(2.0e9, rel=1e-4)


def test_moving_tank_fails():
    time, value = tank(2.0e9, chirp=0.01)
    with pytest.raises(bench.FilterError):
        bench.settled_frequency(time, value, 30e-9, 36e-9)


def vtune_run(up, down, level=0.85, settling=0.0):
    first, second, stop = marks = (36e-9, 58.1e-9, 80.2e-9)
    time = np.linspace(0, stop, 8021)
    vtune = np.full(time.size, level)
    for start, step in ((first, up), (second, -down)):
        after = time > start
        vtune[after] += step * (1 - (np.exp(-(time[after] - start) / settling) if settling else 0))
    values = np.column_stack([np.sin(2 * np.pi * 2e9 * time), vtune])
    return time, values, marks


def test_capacitance_from_equal_steps():
    charge = blocks.INJECT_AMPS * blocks.INJECT_WIDTH
    step = charge / (3.2e-12 + blocks.FILTER_SHARE)
    assert bench.settled_capacitance(*vtune_run(step, step)) == pytest.approx(3.2e-12, rel=1e-6)


def test_steps_4_pct_apart_are_averaged():
    charge = blocks.INJECT_AMPS * blocks.INJECT_WIDTH
    up, down = 0.98 * charge / 5.2e-12, 1.02 * charge / 5.2e-12
    assert bench.settled_capacitance(*vtune_run(up, down)) == pytest.approx(3.2e-12, rel=1e-3)


def test_slowly_settling_vtune_fails():
    # 6 ns against the 16 to 22 ns from the step to the read
    assert bench.settled_capacitance(*vtune_run(0.02, 0.02, settling=2e-9)) > 0
    with pytest.raises(bench.FilterError, match="still moves"):
        bench.settled_capacitance(*vtune_run(0.02, 0.02, settling=6e-9))


@pytest.mark.parametrize("up, down", [(0.02, 0.017), (0.017, 0.02), (0.02, -0.02)])
def test_unequal_steps_fail(up, down):
    with pytest.raises(bench.FilterError):
        bench.settled_capacitance(*vtune_run(up, down))
