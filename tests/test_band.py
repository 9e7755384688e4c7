import importlib.util
import os

import pytest

from holm import band

LEVELS = {"vvar0": 0.64, "vvar1": 0.83, "vvar2": 1.07, "vmid": 0.85}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("amplitude_bench", os.path.join(ROOT, "benches", "amplitude.py"))
amplitude_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(amplitude_bench)


# BAND SEARCH

def test_next_band_steps_toward_the_target():
    # band 4 is nearest but above 2 GHz, so the slower band 5 is run next
    assert band.next_band({3: 2.10e9, 4: 2.03e9}) == 5
    # band 3 is nearest but below, so the faster band 2 is run next
    assert band.next_band({3: 1.99e9, 4: 1.95e9}) == 2


def test_next_band_stops_once_bracketed_or_at_an_end():
    assert band.next_band({3: 2.05e9, 4: 2.01e9, 5: 1.97e9}) is None
    assert band.next_band({7: 2.05e9}) is None
    assert band.next_band({0: 1.90e9}) is None


def test_nearest_band_in_either_order():
    assert band.nearest_band({3: 2.05e9, 4: 1.99e9}) == 4
    assert band.nearest_band({4: 1.99e9, 3: 2.05e9}) == 4
    assert band.nearest_band({4: 1.90e9, 3: 2.02e9}) == 3


def test_band_search_needs_a_band():
    with pytest.raises(band.BandError):
        band.next_band({})
    with pytest.raises(band.BandError):
        band.nearest_band({})


def test_lock_band_walks_down_to_band_0_on_slow_curves(tmp_path, monkeypatch):
    # every band 60 MHz below the one before, band 0 at 1.98 GHz: bands 3, 4, 5
    # first, then 2, 1 and 0, where the search stops at the array's end
    curve = {b: 1.98e9 - 60e6 * b for b in range(8)}
    runs = []
    monkeypatch.setattr(band, "core_frequency", lambda folder: curve[int(folder[-1])])
    found, frequencies = band.lock_band(1.8, str(tmp_path), lambda jobs: runs.append([j[0] for j in jobs]),
                                        levels=LEVELS)
    assert found == 0
    assert runs == [["core3", "core4", "core5"], ["core2"], ["core1"], ["core0"]]
    assert sorted(frequencies) == [0, 1, 2, 3, 4, 5]


def test_core_deck_sets_the_band_and_code_bits():
    text = band.core_deck(1.8, 6, LEVELS, code=19)
    assert "vband0 band0 0 0.0" in text and "vband1 band1 0 1.8" in text and "vband2 band2 0 1.8" in text
    assert "vcode4 code4 0 1.8" in text and "vcode3 code3 0 0.0" in text and "vcode0 code0 0 1.8" in text


def test_core_deck_holds_each_varactor_bias_at_its_own_level():
    text = band.core_deck(1.8, 3, LEVELS)
    assert "vvvar0 vvar0 0 0.640000" in text
    assert "vvvar1 vvar1 0 0.830000" in text
    assert "vvvar2 vvar2 0 1.070000" in text
    assert "vtune vtune 0 0.850000" in text
    shifted = band.core_deck(1.8, 3, dict(LEVELS, vmid=0.80))
    assert "vtune vtune 0 0.800000" in shifted


def test_core_deck_needs_every_bias_level():
    with pytest.raises(band.BandError):
        band.core_deck(1.8, 3, {name: LEVELS[name] for name in ("vvar0", "vvar1", "vmid")})
    with pytest.raises(band.BandError):
        band.core_deck(1.8, 3, {name: LEVELS[name] for name in ("vvar0", "vvar1", "vvar2")})


# AMPLITUDE BENCH STARTS

def test_starts_lie_two_codes_and_the_reading_error_outside():
    # window 20.3 to 30.6: 2 below ceil(19.8) = 20, and 2 above floor(33.6) = 33
    assert amplitude_bench.starts(20.3, 30.6) == ((18, 2), (35, 2))


def test_starts_stop_at_the_array_ends():
    # the upper edge 59.15 reads up to 3 codes low: 64 is off the array, so 63
    assert amplitude_bench.starts(49.07, 59.15) == ((47, 2), (63, 2))
    assert amplitude_bench.starts(2.2, 10.0) == ((0, 2), (15, 2))


def test_window_at_an_array_end_starts_there_and_holds():
    # no code lies two above 62.2, or two below 0.5, so that run starts at the end
    assert amplitude_bench.starts(49.0, 62.2) == ((47, 2), (63, 0))
    assert amplitude_bench.starts(0.5, 10.0) == ((0, 0), (15, 2))
    # an upper edge above the array
    assert amplitude_bench.starts(49.0, None) == ((47, 2), (63, 0))


def test_window_above_the_array_fails():
    with pytest.raises(amplitude_bench.BenchError):
        amplitude_bench.starts(64.5, None)
