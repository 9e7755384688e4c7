"""Builds the logic with its testbench top and runs the cocotb cases on Icarus."""
import glob
import json
import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

CASES = ["cold_lock_tt", "cold_lock_ss", "cold_lock_ff", "amplitude_both_sides", "unreachable_window",
         "both_comparators", "end_stop", "no_band", "stuck_5mhz_off", "stuck_10mhz_off", "fb_sweep_around_ref", "fb_sweep_period_ff",
         "fb_sweep_period_tt", "fb_sweep_period_ss", "band_search_ss_band0"]


class BenchError(RuntimeError):
    pass


def design_files():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    files = [path for path in files if os.path.basename(path) != "holm_logic.sv"]
    if not files:
        raise BenchError("no RTL in rtl/")
    return files + [os.path.join(HERE, "bench_top.sv")]


def run_cases(folder, cases=None, parameters=None, timeout=1800):
    """Runs CASES (all when None) in FOLDER and returns the list of case results."""
    from cocotb_tools.runner import get_runner

    cases = list(cases or CASES)

    os.makedirs(folder, exist_ok=True)
    build = os.path.join(folder, "sim_build")
    shutil.rmtree(build, ignore_errors=True)
    results_path = os.path.join(folder, "logic_cases.json")
    if os.path.exists(results_path):
        os.remove(results_path)

    runner = get_runner("icarus")
    log = os.path.join(folder, "logic_build.log")
    try:
        runner.build(sources=design_files(), hdl_toplevel="bench_top", build_dir=build,
                     timescale=("1ns", "1fs"), always=True, log_file=log)
    except Exception as error:
        raise BenchError(f"Icarus build failed ({error}); see {log}") from error

    environment = {
        "PYTHONPATH": os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")]),
        "PROJECT_ROOT": ROOT,
        "LOGIC_RESULTS": results_path,
    }
    environment["LOGIC_CASES"] = ",".join(cases)
    if parameters:
        environment["LOGIC_PARAMETERS"] = os.path.abspath(parameters)
    run_log = os.path.join(folder, "logic_run.log")
    try:
        runner.test(test_module="cases", hdl_toplevel="bench_top", build_dir=build, test_dir=HERE,
                    extra_env=environment, results_xml=os.path.join(folder, "results.xml"), log_file=run_log,
                    seed=1)
    except Exception as error:
        raise BenchError(f"cocotb run failed ({error}); see {run_log}") from error

    if not os.path.exists(results_path):
        raise BenchError(f"the cases wrote no results; see {run_log}")
    with open(results_path) as handle:
        results = json.load(handle)
    missing = [name for name in cases if name not in {result["name"] for result in results}]
    if missing:
        raise BenchError(f"cases without a result: {missing}; see {run_log}")
    return results
