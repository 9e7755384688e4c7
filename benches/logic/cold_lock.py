#!/usr/bin/env python3
"""Cold lock: the logic's whole sequence from reset against the model with the given parameters."""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from simulate import ROOT, BenchError, run_cases  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="a parameter file of holm.model")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.parameters):
        print(f"cold lock: no parameter file {arguments.parameters}", file=sys.stderr)
        return 1

    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    folder = os.path.join(base, "cold_lock")
    try:
        results = run_cases(folder, cases=["cold_lock"], parameters=arguments.parameters)
    except BenchError as error:
        print(f"cold lock could not run: {error}", file=sys.stderr)
        return 1

    result = results[0]
    for miss in result["misses"]:
        print(f"# cold lock: {miss}")
    if "cold_lock_us" not in result["figures"]:
        return 1
    print(f"# band {result['figures']['band']}, trim {result['figures']['trim']}")
    print(f"cold_lock_us = {result['figures']['cold_lock_us']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
