import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_aac_fsm_icarus(tmp_path):
    image = tmp_path / "test_aac_fsm.vvp"
    sources = [os.path.join(ROOT, "rtl", "aac_fsm.sv"), os.path.join(ROOT, "tests", "test_aac_fsm.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "FAIL" not in log, log
    assert log.splitlines()[-2:][0].strip() == "PASS", log
