import dataclasses
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches", "logic")]

from holm import model  # noqa: E402
from plant import JOHNSON, Controls, Plant, PlantError, expected_trim, nearest_band  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture
def parameters():
    # Straight curves of 100 MHz/V, band 4 at 2.000 GHz at vmid, 2 % a band.
    return model.Parameters.load(os.path.join(CASES, "logic_parameters.json"))


def edges_over(plant, controls, cycles, first=0):
    edges = []
    for cycle in range(first, first + cycles):
        out, _ = plant.period(cycle, controls)
        edges += out
    return edges


def test_open_loop_counts_follow_frequency(parameters):
    plant = Plant(parameters)
    edges_over(plant, Controls(band=4), 4)
    assert len(edges_over(plant, Controls(band=4), 16, first=4)) == 160
    # Band 5 runs 2 % slow: 156.8 divider cycles in 16 reference cycles.
    assert len(edges_over(plant, Controls(band=5), 16, first=20)) in (156, 157)


def test_hold_levels_move_the_right_way(parameters):
    plant = Plant(parameters)
    edges_over(plant, Controls(hold=2), 4)
    low = len(edges_over(plant, Controls(hold=2), 160, first=4))
    high = len(edges_over(plant, Controls(hold=3), 160, first=164))
    # vcal_lo and vcal_hi are 25 MHz below and above 2.000 GHz: 1580 and 1620 divider cycles.
    assert abs(low - 1580) <= 1
    assert abs(high - 1620) <= 1


def test_johnson_sequence(parameters):
    plant = Plant(parameters)
    edges = edges_over(plant, Controls(), 5)
    states = [bits for _, bits in edges]
    for before, after in zip(states, states[1:]):
        assert bin(before ^ after).count("1") == 1
        assert JOHNSON.index(after) == (JOHNSON.index(before) + 1) % 10
    times = [moment for moment, _ in edges]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(moment % 10_000_000 != 0 for moment in times)


def test_stuck_frequency(parameters):
    plant = Plant(parameters)
    plant.stuck_frequency = 1.995e9
    edges_over(plant, Controls(), 2)
    assert abs(len(edges_over(plant, Controls(), 160, first=2)) - 1596) <= 1


def test_closed_loop_holds_the_count(parameters):
    plant = Plant(parameters)
    edges_over(plant, Controls(band=4), 4)
    edges_over(plant, Controls(pfd_en=1, hold=0, band=4), 300, first=4)
    assert plant.loop is not None
    assert abs(len(edges_over(plant, Controls(pfd_en=1, hold=0, band=4), 160, first=304)) - 1600) <= 1
    assert abs(plant.vtune - 0.85) < 0.01


def test_comparators_with_detector_delay(parameters):
    table = [0.10 + 0.01 * code for code in range(64)]
    plant = Plant(parameters, amplitudes=table)
    levels = [plant.period(cycle, Controls(code=50))[1] for cycle in range(10)]
    assert levels[-1] == (0, 0)
    levels = [plant.period(cycle, Controls(code=60))[1] for cycle in range(10, 18)]
    assert levels[:6] == [(0, 0)] * 6
    assert levels[6] == (1, 0)
    levels = [plant.period(cycle, Controls(code=40))[1] for cycle in range(18, 26)]
    assert levels[-1] == (0, 1)
    # Target 8 is 0.8 V: code 60 (0.70 V) is then below the window.
    assert plant.comparators(Controls(code=60, target=8)) == (0, 1)


def test_both_asserted_and_bad_tables(parameters):
    assert Plant(parameters, both_asserted=True).period(0, Controls())[1] == (1, 1)
    assert Plant(parameters).period(0, Controls())[1] == (0, 0)
    with pytest.raises(PlantError):
        Plant(parameters, amplitudes=[0.5] * 63)
    with pytest.raises(PlantError):
        Plant(parameters).period(0, Controls(hold=0))


def test_nearest_band_either_side(parameters):
    assert nearest_band(parameters) == 4
    # Band 5 at vmid is 1.960 GHz, band 4 2.000 GHz: 1.975 GHz is nearer band 5, 1.985 GHz nearer band 4.
    assert nearest_band(parameters, 1.975e9) == 5
    assert nearest_band(parameters, 1.985e9) == 4
    faster = dataclasses.replace(parameters, curves={band: [[v, f * 1.021] for v, f in points]
                                                     for band, points in parameters.curves.items()})
    assert nearest_band(faster) == 5


def test_expected_trim(parameters):
    # The curves scaled to the gain trim's reference are code 15 (the lock sits at
    # vmid); 1.0284 ** -2 of it is code 17.
    def scaled(factor):
        ratio = factor * model.KVCO_REFERENCE / 100e6
        return {band: [[v, 2e9 + (f - 2e9) * ratio] for v, f in points] for band, points in parameters.curves.items()}

    assert expected_trim(parameters, 4) == model.gain_trim(100e6)
    assert expected_trim(dataclasses.replace(parameters, curves=scaled(1.0)), 4) == 15
    assert expected_trim(dataclasses.replace(parameters, curves=scaled(model.TRIM_STEP ** -2)), 4) == 17
    higher = scaled(model.TRIM_STEP ** 3)
    assert expected_trim(dataclasses.replace(parameters, curves=higher), 4) == 12