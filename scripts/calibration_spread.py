"""Calibration spread of the column model."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("model/column.sv", "rtl/column_logic.sv", "benches/calibration_spread_tb.sv")
CORNERS = ("tt", "ff_hot", "ss_cold")

# Parameters that the model bench prints as param_NAME and the model takes as plusargs
PARAMETERS = ("division", "transfer1", "transfer2", "transfer3", "transfer4", "ratio1", "ratio2",
              "ratio3", "ratio4", "voff_v", "lsb_v", "half_v", "noise_v")

# Trip window of the trip_point row
TRIP_MIN_UV = 350.0
TRIP_MAX_UV = 650.0


class SpreadError(Exception):
    pass


def read_parameters(text):
    """The model's parameters from a model bench log."""
    found = dict(re.findall(r"^param_([a-z0-9_]+)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise SpreadError(f"the model bench log lacks param_{', param_'.join(missing)}")
    try:
        return {name: float(found[name]) for name in PARAMETERS}
    except ValueError as error:
        raise SpreadError(f"unreadable parameter: {error}")


def read_trips(text, runs):
    trips = [float(value) for value in re.findall(r"^trip_uv = (\S+)$", text, re.MULTILINE)]
    if len(trips) != runs:
        raise SpreadError(f"{len(trips)} calibrations reported a trip, {runs} expected")
    return trips


def statistics(trips):
    count = len(trips)
    mean = sum(trips) / count
    sigma = math.sqrt(sum((trip - mean) ** 2 for trip in trips) / (count - 1)) if count > 1 else 0.0
    inside = sum(TRIP_MIN_UV <= trip <= TRIP_MAX_UV for trip in trips)
    return {"count": count, "mean_uv": mean, "sigma_uv": sigma, "least_uv": min(trips),
            "greatest_uv": max(trips), "inside": inside}


def simulate(image, parameters, runs, seed):
    arguments = ["vvp", "-n", image, f"+runs={runs}", f"+seed={seed}"]
    arguments += [f"+{name}={value!r}" for name, value in parameters.items()]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "calibration_spread: done" not in result.stdout:
        raise SpreadError(f"the spread bench failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Seeded calibrations of the model at each corner.")
    parser.add_argument("log", help="model bench log of each corner, with {corner} in its path")
    parser.add_argument("--runs", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "calibration_spread"))
    arguments = parser.parse_args(argv)

    try:
        os.makedirs(arguments.work, exist_ok=True)
        image = os.path.join(arguments.work, "spread.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, path) for path in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise SpreadError(f"iverilog failed: {compiled.stderr}")

        for corner in CORNERS:
            log = arguments.log.format(corner=corner)
            if not os.path.isfile(log):
                raise SpreadError(f"missing {log}")
            with open(log) as handle:
                parameters = read_parameters(handle.read())
            print(f"calibration_spread: {corner}, {arguments.runs} calibrations, offset "
                  f"{parameters['voff_v'] * 1e6:.1f} uV, LSB {parameters['lsb_v'] * 1e6:.1f} uV, noise "
                  f"{parameters['noise_v'] * 1e6:.1f} uV rms", flush=True)
            trips = read_trips(simulate(image, parameters, arguments.runs, arguments.seed), arguments.runs)
            result = statistics(trips)
            print(f"{corner}: mean {result['mean_uv']:.1f} uV, sigma {result['sigma_uv']:.1f} uV, "
                  f"from {result['least_uv']:.1f} to {result['greatest_uv']:.1f} uV, "
                  f"{result['inside']} of {result['count']} within {TRIP_MIN_UV:.0f} to {TRIP_MAX_UV:.0f} uV")
    except (SpreadError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"calibration_spread: {error}")


if __name__ == "__main__":
    main()
