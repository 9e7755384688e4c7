import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import regulator  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "regulator_cells.spice")


def cells():
    with open(CELLS) as handle:
        return handle.read()


def test_open_loop_moves_only_the_feedback_gate():
    opened = regulator.open_loop(cells(), "regulator", "xmn_fb", "fb").splitlines()
    assert opened[0].split() == [".subckt", "regulator_open", "vref_reg", "ib_reg", "vosc", "vdd", "vss",
                                 "fb", "fb_in"]
    assert opened[1].split()[:5] == ["XMN_FB", "load", "fb_in", "tail", "vss"]
    assert opened[1].endswith("mult=1 m=1")
    assert opened[2].split()[:3] == ["Xmn_ref", "gate", "vref_reg"]
    assert opened[3].split()[:3] == ["Xrd_0", "fb", "vosc"]
    assert opened[-1] == ".ends"


def test_open_loop_refuses_a_wrong_cell_device_or_net():
    with pytest.raises(regulator.BenchError):
        regulator.open_loop(cells(), "ldo", "xmn_fb", "fb")
    with pytest.raises(regulator.BenchError):
        regulator.open_loop(cells(), "regulator", "xmn_sense", "fb")
    with pytest.raises(regulator.BenchError):
        regulator.open_loop(cells(), "regulator", "xmn_ref", "fb")
    with pytest.raises(regulator.BenchError):
        regulator.open_loop(cells().rsplit(".ends", 1)[0], "regulator", "xmn_fb", "fb")


def test_figures_reads_the_last_value_of_each_name():
    log = "psrr_1mhz = 3.4e+01\nnoise line\nunity_hz = 8.95e6\npsrr_1mhz = 36.5\n  margin = -1.2e+01 \n"
    values = regulator.figures(log, ["psrr_1mhz", "unity_hz", "margin"])
    assert values == {"psrr_1mhz": 36.5, "unity_hz": 8.95e6, "margin": -12.0}


def test_figures_raises_on_a_missing_or_garbled_value():
    with pytest.raises(regulator.BenchError):
        regulator.figures("margin = 45\n", ["margin", "unity_hz"])
    with pytest.raises(regulator.BenchError):
        regulator.figures("margin = nan\n", ["margin"])
    with pytest.raises(regulator.BenchError):
        regulator.figures("", ["margin"])
    with pytest.raises(regulator.BenchError):
        regulator.figures("margin = 45\nmargin = 4.5.1\n", ["margin"])


def test_worst_picks_the_lower_value_in_either_order():
    light_first = {2: {"margin": 52.8}, 10: {"margin": 70.6}}
    heavy_first = {10: {"margin": 70.6}, 2: {"margin": 52.8}}
    assert regulator.worst(light_first, "margin") == (52.8, 2)
    assert regulator.worst(heavy_first, "margin") == (52.8, 2)
    swapped = {2: {"margin": 70.6}, 10: {"margin": 52.8}}
    assert regulator.worst(swapped, "margin") == (52.8, 10)
    with pytest.raises(regulator.BenchError):
        regulator.worst({}, "margin")
