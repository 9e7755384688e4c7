import os

import numpy as np
import pytest

from holm.window import amplitude_at, logged, nodeset, percent, transfer, trip

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCY = 2e9


def bisection_log():
    with open(os.path.join(CASES, "window_bisection.log")) as handle:
        return handle.read()


# COMPARATOR TRIPS
def test_trips_from_a_bisection_log():
    log = bisection_log()
    assert trip(log, "upper", 0.9, rising=True) == pytest.approx(0.1159755)
    assert trip(log, "lower", 0.9, rising=False) == pytest.approx(0.104202)


def test_a_swapped_sense_fails():
    log = bisection_log()
    with pytest.raises(ValueError):
        trip(log, "upper", 0.9, rising=False)
    with pytest.raises(ValueError):
        trip(log, "lower", 0.9, rising=True)


def test_a_trip_outside_the_bracket_fails():
    log = bisection_log().replace("bracket upper high 1.8", "bracket upper high 5.8E-07")
    with pytest.raises(ValueError):
        trip(log, "upper", 0.9, rising=True)


@pytest.mark.parametrize("change", [("trip upper high 0.115977\n", ""), ("0.115977", "0.11x977"),
                                    ("trip upper low 0.115974", "trip upper low 0.105974"),
                                    ("trip upper high 0.115977", "trip upper high 0.115977\ntrip upper high 0.2")])
def test_a_missing_or_garbled_log_fails(change):
    with pytest.raises(ValueError):
        trip(bisection_log().replace(*change), "upper", 0.9, rising=True)
    with pytest.raises(ValueError):
        trip("", "lower", 0.9, rising=False)


# DETECTOR TRANSFER
def plateaus(levels, length=20e-9, points=50):
    time = np.arange(int(len(levels) * length * FREQUENCY * points)) / (FREQUENCY * points)
    level = np.array(levels)[np.minimum((time // length).astype(int), len(levels) - 1)]
    swing = level / 2 * np.sin(2 * np.pi * FREQUENCY * time)
    detector = 0.4 * level - 0.05
    return time, 1.5 + swing, 1.5 - swing, detector


def test_transfer_reads_each_plateau():
    time, positive, negative, detector = plateaus([0.44, 0.40, 0.36])
    windows = [(14e-9, 19e-9), (34e-9, 39e-9), (54e-9, 59e-9)]
    amplitudes, outputs = transfer(time, positive, negative, detector, windows)
    assert amplitudes == pytest.approx([0.44, 0.40, 0.36], rel=2e-3)
    assert outputs == pytest.approx([0.126, 0.110, 0.094], rel=1e-6)


def test_transfer_refuses_a_short_detector():
    time, positive, negative, detector = plateaus([0.44, 0.40, 0.36])
    with pytest.raises(ValueError):
        transfer(time, positive, negative, detector[:-1], [(15e-9, 20e-9)])


# AMPLITUDE AT A TRIP
def test_amplitude_at_inverts_the_transfer():
    amplitudes = [0.44, 0.40, 0.36]
    outputs = [0.4 * level - 0.05 + 0.1 * (level - 0.4) ** 2 for level in amplitudes]
    assert amplitude_at(0.4 * 0.415 - 0.05 + 0.1 * 0.015 ** 2, amplitudes, outputs) == pytest.approx(0.415, rel=1e-4)
    assert amplitude_at(0.4 * 0.385 - 0.05 + 0.1 * 0.015 ** 2, amplitudes[::-1], outputs[::-1]) == \
        pytest.approx(0.385, rel=1e-4)


def test_amplitude_at_reaches_only_so_far():
    amplitudes, outputs = [0.36, 0.40, 0.44], [0.094, 0.110, 0.126]
    assert amplitude_at(0.134, amplitudes, outputs) == pytest.approx(0.46, rel=1e-4)
    with pytest.raises(ValueError):
        amplitude_at(0.2, amplitudes, outputs)
    with pytest.raises(ValueError):
        amplitude_at(0.11, amplitudes, outputs[::-1])
    with pytest.raises(ValueError):
        amplitude_at(0.11, amplitudes[:2], outputs[:2])
    with pytest.raises(ValueError):
        amplitude_at(float("nan"), amplitudes, outputs)


def test_percent_keeps_its_sign():
    assert percent(0.42, 0.4) == pytest.approx(5.0)
    assert percent(0.38, 0.4) == pytest.approx(-5.0)


def test_logged_values():
    log = bisection_log()
    assert logged(log, "tap", "upper") == pytest.approx(0.116018)
    assert logged(log, "tap", "lower") == pytest.approx(0.103914)
    with pytest.raises(ValueError):
        logged(log, "tap", "middle")
    with pytest.raises(ValueError):
        logged(log + "tap upper 0.2\n", "tap", "upper")
    with pytest.raises(ValueError):
        logged(log.replace("0.116018", "nan"), "tap", "upper")
    with pytest.raises(ValueError):
        logged(log.replace("0.116018", "0.11s"), "tap", "upper")


# REST POINT
def rest_nodes():
    with open(os.path.join(CASES, "window_rest.ic")) as handle:
        return handle.read()


def test_nodeset_leaves_out_the_sources():
    lines = nodeset(rest_nodes(), ("vdd", "vosc"))
    assert ".nodeset v(vbg)=1.24698" in lines
    assert ".nodeset v(xbandgap.emitter1)=0.740344" in lines
    assert not [line for line in lines if "v(vdd)" in line or "v(vosc)" in line]
    assert len(lines) == len(nodeset(rest_nodes(), ())) - 2


@pytest.mark.parametrize("change", [("= 1.24698", "= 1.2x698"), ("= 1.24698", "= nan"), (".ic v(vbg)", ".ic i(vbg)"),
                                    ("= 1.24698", "1.24698")])
def test_a_garbled_rest_file_fails(change):
    with pytest.raises(ValueError):
        nodeset(rest_nodes().replace(*change), ("vdd",))


def test_an_empty_rest_file_fails():
    with pytest.raises(ValueError):
        nodeset("* Circuit: * window\n", ("vdd",))
