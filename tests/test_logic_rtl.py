import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches", "logic")]

import reset_test  # noqa: E402
import simulate  # noqa: E402
from cases import true_count  # noqa: E402

RESET_TEST = os.path.join(ROOT, "benches", "logic", "reset_test.py")
DESIGN = [path for path in sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
          if os.path.basename(path) != "holm_logic.sv"]


def test_logic_units_icarus(tmp_path):
    image = tmp_path / "test_logic_units.vvp"
    sources = [os.path.join(ROOT, "rtl", name) for name in
               ("freq_counter.sv", "band_search.sv", "gain_trim.sv", "lock_detect.sv", "regs.sv")]
    sources.append(os.path.join(ROOT, "tests", "test_logic_units.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "FAIL" not in log, log
    assert "PASS" in log.splitlines()[-2], log


# RESET TEST
def run_reset_test(tmp_path, files):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, RESET_TEST] + files, capture_output=True, text=True,
                          env=environment, timeout=120)


def test_reset_test_clean_design(tmp_path):
    result = run_reset_test(tmp_path, DESIGN)
    assert result.returncode == 0, result.stderr
    assert "reset_unknown_outputs = 0" in result.stdout


def test_reset_test_finds_an_unreset_register(tmp_path):
    # rdata without its reset value: all eight read-data bits stay unknown until the first clock.
    with open(os.path.join(ROOT, "rtl", "regs.sv")) as handle:
        text = handle.read()
    broken = text.replace("if (!reset_n) rdata <= 8'd0;", "if (!reset_n) rdata <= rdata;")
    assert broken != text
    copy = tmp_path / "regs.sv"
    copy.write_text(broken)
    files = [path for path in DESIGN if not path.endswith("regs.sv")] + [str(copy)]
    result = run_reset_test(tmp_path, files)
    assert result.returncode == 0, result.stderr
    assert "reset_unknown_outputs = 8" in result.stdout


def test_reset_test_fails_without_design(tmp_path):
    result = run_reset_test(tmp_path, [str(tmp_path / "missing.sv")])
    assert result.returncode != 0
    assert "reset_unknown_outputs" not in result.stdout


def test_unknown_output_mask():
    log = "reset test samples 400\nreset test unknown " + "0" * 28 + "1011\n"
    assert reset_test.unknown_outputs(log) == 3
    with pytest.raises(ValueError):
        reset_test.unknown_outputs("reset test samples 400\n")
    with pytest.raises(ValueError):
        reset_test.unknown_outputs("reset test samples 40\nreset test unknown " + "0" * 32 + "\n")
    with pytest.raises(ValueError):
        reset_test.unknown_outputs("reset test samples 400\nreset test unknown " + "x" * 32 + "\n")


# LOGIC BENCH
class Seen:
    def __init__(self, cycle, pfd_en=1):
        self.cycle = cycle
        self.pfd_en = pfd_en


class Recorded:
    def __init__(self, history):
        self.history = history


def test_true_count_window():
    # 10 edges a cycle and 3 extra before cycle 13. The counter reads two cycles late, so the window
    # reported at cycle 22 spans cycles 4 to 20 and holds the extra edges, and the one at cycle 36 does not.
    history = {cycle: 10 * cycle + (3 if cycle > 12 else 0) for cycle in range(40)}
    samples = [Seen(cycle) for cycle in range(40)]
    assert true_count(Recorded(history), samples, 22) == 163
    assert true_count(Recorded(history), samples, 36) == 160
    samples[15].pfd_en = 0
    assert true_count(Recorded(history), samples, 22) is None
    assert true_count(Recorded(history), samples, 10) is None


def test_bench_case_both_comparators(tmp_path):
    results = simulate.run_cases(str(tmp_path), cases=["both_comparators"])
    assert results[0]["name"] == "both_comparators"
    assert results[0]["passed"], results[0]["misses"]


def test_cold_lock_needs_parameters(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic", "cold_lock.py"),
                             str(tmp_path / "missing.json")], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "cold_lock_us" not in result.stdout
