#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import noise_figures
from column_figures import LINEAR_INPUT, TableError, contradictions, interpolate_trip

ROOT = Path(__file__).resolve().parent.parent

# Leaves around the strip, simulated as schematics as in the deck benches
LEAVES = ("bias", "column_sink", "input", "trim_driver", "stage_driver", "column_driver")

MODEL_SOURCES = ("model/column.sv", "rtl/column_logic.sv", "benches/model_calibration_tb.sv")
MODEL_TOP = "model_calibration_tb"
MODEL_SEED = 1

# Simulations at once, each on one thread
PARALLEL = 2

# Conversions of benches/model_trip.sp ahead of the measured ones
WARMUP = 1

# Trip codes of benches/model_offset.sp
# The LSB is the mean step over the 16 codes around mid-code, where calibrations end. The mean of
# the two steps from 31 to 33 holds the MSB carry, which reads 81 uV at tt against 97 uV for the
# next step, and a model built on it missed the transistors' trip at code 37 by 42 uV.
OFFSET_CODES = (24, 32, 40)

# Plausible slopes of a trip pair, as benches/offset.sp takes them
FROZEN_GAIN = (100.0, 400.0)


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


def figure(log, name, source):
    """The value printed once as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: expected one line '{name} = X', found {len(found)}")
    return number(found[0], f"{source}: {name}")


def analysis_seconds(log, source):
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{source}: no analysis time, so the run did not end")
    return number(found[0], f"{source}: analysis time")


def check_log(log, source):
    """Fail on any ngspice error or failed measure."""
    for line in log.splitlines():
        if re.search(r"\berror\b|\bfailed\b|\bfatal\b|aborted|timestep too small", line, re.IGNORECASE):
            raise BenchError(f"{source}: {line.strip()}")


# Deck assembly

def replace_line(text, pattern, replacement, what):
    new_text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{what}: expected one line to replace, found {count}")
    return new_text


def set_param(text, name, value):
    return replace_line(text, rf"^\.param {re.escape(name)} = .*$", f".param {name} = {value}",
                        f"parameter {name}")


def deck(body, header, netlist, leaves):
    """A runnable deck: the body's title, the corner's models and cells, then the body with $ROOT set."""
    title, _, rest = body.partition("\n")
    includes = [header, netlist, *leaves]
    lines = [title] + [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + rest.replace("$ROOT", str(ROOT))


# Simulations

def run_decks(jobs, folder):
    """Run ngspice on each (name, text) deck, PARALLEL at a time, and return each log."""
    logs = {}
    waiting = list(jobs)
    running = {}
    try:
        while waiting or running:
            while waiting and len(running) < PARALLEL:
                name, text = waiting.pop(0)
                (folder / f"{name}.sp").write_text(text)
                print(f"model bench: running {name}", flush=True)
                with open(folder / f"{name}.log", "w") as log:
                    try:
                        running[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                         stderr=subprocess.STDOUT)
                    except OSError as error:
                        raise BenchError(f"{name}: ngspice can't run: {error}") from None

            # Collect whichever run ends first
            process_id, status = os.wait()
            name = next((name for name, process in running.items() if process.pid == process_id), None)
            if name is None:
                continue
            process = running.pop(name)
            process.returncode = os.waitstatus_to_exitcode(status)
            text = (folder / f"{name}.log").read_text()
            if process.returncode:
                raise BenchError(f"{name}: ngspice exited with {process.returncode}, see {name}.log")
            check_log(text, name)
            logs[name] = text
            print(f"model bench: {name} done, {analysis_seconds(text, name):.1f} s", flush=True)
    finally:
        # Stop the other runs after a failure
        for process in running.values():
            process.kill()
            process.wait()
    return logs


def noise_results(text):
    """Noise, division, transfers and stage gains from the noise bench's table."""
    try:
        table = noise_figures.read_table(text)
        result = noise_figures.figures(table)
    except (noise_figures.TableError, KeyError, ValueError, ZeroDivisionError) as error:
        raise BenchError(f"the noise bench gives no noise figure: {error}") from None

    # Stage gains of the 1 mV pixel step, each stage's output over the one before
    lines = {quantity: noise_figures.reference_line(table, quantity) for quantity in noise_figures.QUANTITIES}
    signal = table["signal"]

    def change(quantity):
        return table["conversions"][signal][quantity] - lines[quantity](signal)

    previous = change("input_after") - change("input_before")
    gains = []
    for stage in (1, 2, 3, 4):
        reached = change(f"d{stage}")
        if previous == 0:
            raise BenchError(f"noise table: the pixel step does not reach stage {stage}")
        gains.append(reached / previous)
        previous = reached
    result["stage_gains"] = gains
    return result


def run_model(parameters, folder):
    """Calibrate the model in Icarus and return its log."""
    image = folder / f"{MODEL_TOP}.vvp"
    command = ["iverilog", "-g2012", "-s", MODEL_TOP, "-o", str(image), *(str(ROOT / path) for path in MODEL_SOURCES)]
    try:
        built = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog can't run: {error}") from None
    if built.returncode:
        raise BenchError(f"iverilog failed: {(built.stdout + built.stderr).strip()[:400]}")

    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()] + [f"+seed={MODEL_SEED}"]
    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"vvp can't run: {error}") from None
    log = run.stdout + run.stderr
    (folder / "model.log").write_text(log)
    for line in log.splitlines():
        print(f"model: {line}", flush=True)
    if run.returncode or "FATAL" in log:
        raise BenchError("vvp failed, see model.log")
    return log


# Figures

def read_offset_table(text):
    """Table that benches/model_offset.sp writes: supply and one line for each conversion."""
    table = {"conversions": {}}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"model_offset table line {line_number}"
        if words[0] == "supply" and len(words) == 2:
            table["supply"] = number(words[1], where)
        elif words[0] == "conversion" and len(words) == 6:
            index = int(number(words[1], where))
            code = number(words[2], where)
            if code != int(code):
                raise BenchError(f"{where} has code {code}")
            table["conversions"][index] = (int(code), *(number(word, where) for word in words[3:]))
        else:
            raise BenchError(f"{where} is not understood: {line!r}")

    if "supply" not in table:
        raise BenchError("the model_offset table has no supply line")
    indices = sorted(table["conversions"])
    if indices != list(range(len(indices))):
        raise BenchError(f"the model_offset table holds conversions {indices}")
    return table


def linear_trip(conversions, prefix=""):
    """Trip and slope interpolated from (step, comparator input, decision) conversions in the linear range."""
    points = [(step, value) for step, value, _ in conversions]
    largest = max(abs(value) for _, value in points)
    if largest > LINEAR_INPUT:
        raise BenchError(f"{prefix}a comparator input of {largest * 1e3:.0f} mV is beyond the linear range")
    try:
        return interpolate_trip(points)
    except TableError as error:
        raise BenchError(f"{prefix}{error}") from None


def check_decisions(conversions, threshold, trip, prefix=""):
    """Fail when a conversion's decision contradicts the trip."""
    disagreeing = contradictions([(step, decision > threshold) for step, _, decision in conversions], trip)
    if disagreeing:
        steps = ", ".join(f"{step * 1e6:.1f}" for step in disagreeing)
        raise BenchError(f"{prefix}the decisions at {steps} uV contradict the trip of {trip * 1e6:.1f} uV")


def offset_trips(table):
    """Trip at each code from its last two conversions, and code 32's slope as the frozen gain."""
    threshold = table["supply"] / 2
    runs = {}
    for index in sorted(table["conversions"]):
        code, step, value, decision = table["conversions"][index]
        runs.setdefault(code, []).append((step, value, decision))
    if sorted(runs) != sorted(OFFSET_CODES):
        raise BenchError(f"the model_offset table runs codes {sorted(runs)}, not {list(OFFSET_CODES)}")

    trips = {}
    slopes = {}
    for code in OFFSET_CODES:
        if len(runs[code]) < 2:
            raise BenchError(f"code {code} has {len(runs[code])} conversion, and its trip needs two")
        prefix = f"code {code}: "
        trip, slope = linear_trip(runs[code][-2:], prefix)
        if not FROZEN_GAIN[0] <= slope <= FROZEN_GAIN[1]:
            raise BenchError(f"{prefix}the trip pair gives {slope:.1f} V/V, outside {FROZEN_GAIN[0]:.0f} "
                             f"to {FROZEN_GAIN[1]:.0f}")
        check_decisions(runs[code], threshold, trip, prefix)
        trips[code] = trip
        slopes[code] = slope
    return trips, slopes[32]


def model_parameters(trips, gain, noise):
    """Model parameters from the trips, code 32's frozen gain and the noise bench's figures."""
    division = noise["input_division"]
    transfers = [noise[f"stage{stage}_x"] for stage in (1, 2, 3, 4)]
    lsb = (trips[40] - trips[24]) / 16
    if not 50e-6 < lsb < 200e-6:
        raise BenchError(f"the trim LSB of {lsb * 1e6:.1f} uV is not plausible, so a trip has the wrong sign")
    if min(gain, division, *transfers, *noise["stage_gains"], noise["noise_uv"]) <= 0:
        raise BenchError("a gain, division, transfer or noise figure is not positive")

    # Take the stage split from the noise run, and scale stage 1 to the offset run's cascade gain
    parameters = {"division": division}
    ratios = [stage_gain / transfer for stage_gain, transfer in zip(noise["stage_gains"], transfers)]
    ratios[0] *= gain / (division * math.prod(noise["stage_gains"]))
    for stage in (1, 2, 3, 4):
        parameters[f"transfer{stage}"] = transfers[stage - 1]
    for stage in (1, 2, 3, 4):
        parameters[f"ratio{stage}"] = ratios[stage - 1]
    parameters["voff_v"] = trips[32]
    parameters["lsb_v"] = lsb
    # No deck here measures the half unit, so it is taken at its nominal half LSB.
    parameters["half_v"] = lsb / 2
    parameters["noise_v"] = noise["noise_uv"] * 1e-6
    return parameters


def model_result(log):
    """Code, calibrated trip and bypass trip of the model's run."""
    code = figure(log, "code", "model")
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"model: code {code} is not a 6-bit code")
    trip = figure(log, "trip_uv", "model") * 1e-6
    bypass_trip = figure(log, "bypass_trip_uv", "model") * 1e-6
    return int(code), trip, bypass_trip


def read_trip_table(text):
    """Table that benches/model_trip.sp writes: supply, busy, half, trim bits and conversions."""
    table = {"trim": {}, "conversions": {}}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        where = f"model_trip table line {line_number}"
        if key in ("supply", "busy", "half") and len(words) == 2:
            table[key] = number(words[1], where)
        elif key == "trim" and len(words) == 3:
            table["trim"][int(number(words[1], where))] = number(words[2], where)
        elif key == "conversion" and len(words) == 5:
            index = int(number(words[1], where))
            table["conversions"][index] = tuple(number(word, where) for word in words[2:])
        else:
            raise BenchError(f"{where} is not understood: {line!r}")

    for key in ("supply", "busy", "half"):
        if key not in table:
            raise BenchError(f"the model_trip table has no {key} line")
    if sorted(table["trim"]) != list(range(6)):
        raise BenchError("the model_trip table lacks some of the six trim bits")
    count = len(table["conversions"])
    if sorted(table["conversions"]) != list(range(count)) or count < WARMUP + 2:
        raise BenchError(f"the model_trip table holds conversions {sorted(table['conversions'])}")
    return table


def transistor_trip(table, code):
    """Interpolated trip of the bypassed column, checked against its decisions."""
    threshold = table["supply"] / 2
    if table["busy"] > threshold or table["half"] > threshold:
        raise BenchError("the column calibrates or has its half unit on under bypass")
    loaded = sum(1 << bit for bit, level in table["trim"].items() if level > threshold)
    if loaded != code:
        raise BenchError(f"the column runs code {loaded}, not the model's {code}")

    measured = [table["conversions"][index] for index in sorted(table["conversions"]) if index >= WARMUP]
    trip, slope = linear_trip(measured)
    if slope <= 0:
        raise BenchError(f"the comparator input falls with the step ({slope:.1f} V/V)")
    check_decisions(measured, threshold, trip)
    return trip, slope, measured


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    leaves = [ROOT / f"build/netlist/{leaf}.spice" for leaf in LEAVES]

    try:
        for path in [Path(header), Path(netlist), *leaves]:
            if not path.is_file():
                raise BenchError(f"{path} is missing")

        # Block runs
        print(f"model bench: block runs at {corner}", flush=True)
        jobs = [(name, deck((ROOT / f"benches/{name}.sp").read_text(), header, netlist, leaves))
                for name in ("noise", "model_offset")]
        logs = run_decks(jobs, folder)
        noise = noise_results((folder / "noise_table.txt").read_text())
        offset_table = read_offset_table((folder / "model_offset_table.txt").read_text())
        for index, (code, step, value, decision) in sorted(offset_table["conversions"].items()):
            reads = int(decision > offset_table["supply"] / 2)
            print(f"model bench: conversion {index} at code {code} steps {step * 1e6:.1f} uV, comparator input "
                  f"{value * 1e3:.3f} mV, reads {reads}")
        trips, gain = offset_trips(offset_table)
        parameters = model_parameters(trips, gain, noise)
        for code in OFFSET_CODES:
            print(f"trip{code}_uv = {trips[code] * 1e6:.2f}")
        print(f"frozen_gain_vv = {gain:.3f}")
        print(f"noise_gain_vv = {noise['gain_vv']:.3f}")
        print(f"noise_uv = {noise['noise_uv']:.2f}")
        for name, value in parameters.items():
            print(f"param_{name} = {value:.6g}")

        # Model calibration
        print("model bench: calibrating the model", flush=True)
        code, model_trip, bypass_trip = model_result(run_model(parameters, folder))
        expected = parameters["voff_v"] + (code - 32) * parameters["lsb_v"]
        if abs(bypass_trip - expected) > 1e-9:
            raise BenchError(f"the model's bypass trip {bypass_trip * 1e6:.3f} uV is not its parameters' "
                             f"{expected * 1e6:.3f} uV")
        print(f"model_code = {code}")
        print(f"model_trip_uv = {model_trip * 1e6:.2f}")
        print(f"model_bypass_trip_uv = {bypass_trip * 1e6:.2f}")

        # Transistor column at the model's code under bypass
        print(f"model bench: transistor column at code {code}", flush=True)
        trip_body = (ROOT / "benches/model_trip.sp").read_text()
        trip_body = set_param(set_param(trip_body, "code", code), "trip_guess", f"{bypass_trip:.4e}")
        logs.update(run_decks([("model_trip", deck(trip_body, header, netlist, leaves))], folder))
        table = read_trip_table((folder / "model_trip_table.txt").read_text())
        trip, slope, measured = transistor_trip(table, code)
        for index, (step, value, decision) in enumerate(measured, WARMUP):
            reads = int(decision > table["supply"] / 2)
            print(f"model bench: conversion {index} steps {step * 1e6:.1f} uV, comparator input "
                  f"{value * 1e3:.3f} mV, reads {reads}")
        print(f"transistor_gain_vv = {slope:.3f}")
        print(f"transistor_trip_uv = {trip * 1e6:.2f}")

        # Both trips are at the model's code with the half unit off, the model's from its parameters
        # and the transistors' from the bypassed column run.
        print(f"trip_error_uv = {abs(bypass_trip - trip) * 1e6:.2f}")

        # Cost
        total = 0.0
        for name, log in logs.items():
            seconds = analysis_seconds(log, name)
            total += seconds
            print(f"{name}_timepoints = {figure(log, 'timepoints', name):.0f}")
            print(f"{name}_conversions = {figure(log, 'conversions', name):.0f}")
            print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"analysis_cpu_s = {total:.1f}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    except (BenchError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
