#!/usr/bin/env python3
"""Logic bench: the reset test, then every case against the model."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from simulate import ROOT, BenchError, run_cases  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")

    # RESET TEST
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(folder, "reset"))
    reset = subprocess.run([sys.executable, os.path.join(HERE, "reset_test.py")], capture_output=True, text=True,
                           env=environment, timeout=600)
    line = [text for text in reset.stdout.splitlines() if text.startswith("reset_unknown_outputs = ")]
    if reset.returncode != 0 or len(line) != 1:
        print(f"reset test could not run: {reset.stderr.strip()}", file=sys.stderr)
        return 1

    # CASES
    try:
        results = run_cases(folder)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    failures = 0
    unreachable = 0
    for result in results:
        figures = ", ".join(f"{key} {value}" for key, value in result["figures"].items())
        if result["passed"]:
            print(f"case {result['name']}: pass" + (f" ({figures})" if figures else ""))
        else:
            failures += 1
            print(f"case {result['name']}: miss, " + "; ".join(result["misses"][:5])
                  + (f" ({figures})" if figures else ""))
        if result["name"] == "unreachable_window" and result["passed"]:
            unreachable = 1
        if result["name"] == "cold_lock_tt" and "cold_lock_us" in result["figures"]:
            print(f"# cold_lock_us at tt {result['figures']['cold_lock_us']:.2f} (the model bench prints the row)")

    if "unreachable_window" not in {result["name"] for result in results}:
        print("the unreachable-window case has no result", file=sys.stderr)
        return 1
    print(line[0])
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {unreachable}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
