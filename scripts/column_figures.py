#!/usr/bin/env python3
"""Column bench figures

Reads column_table.txt, which benches/column.sp writes in its run folder:
  first_conversion SECONDS      start of the first conversion after reset release
  period SECONDS                conversion period
  supply VOLTS                  vdd, for the logic thresholds
  done_time SECONDS             cal_done rising
  trim BIT VOLTS                final trim code bits, one line each for 0..5
  trip FIRST LAST               conversions whose comparator inputs give the trip point
  checked FIRST LAST            conversions checked for 0 mV and 1.0 mV
  conversion INDEX BUSY NOMINAL_UV DOUT_VOLTS STEP_VOLTS INPUT_VOLTS
      cal_busy (1 while the 500 uV calibration step replaces the schedule), the schedule's step,
      dout one conversion later, the step measured on the column and the comparator's
      differential input as the strobe starts
"""

import math
import sys

import bench_table

SCALARS = ("first_conversion", "period", "supply", "done_time")
SPANS = ("trip", "checked")

# A decision may disagree with the interpolated trip only this close to it
# The comparator's own offset and its memory of the previous decision do not show at its input,
# and moved a decision by 23 uV against the interpolation at ff_hot, so half an LSB is allowed.
DECISION_RESOLUTION = 50e-6

# Beyond this comparator input the last stages leave their linear range
LINEAR_INPUT = 0.25


class TableError(Exception):
    pass


def read_table(text):
    table = {"trim": {}, "conversions": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        try:
            if key in SCALARS and len(words) == 2:
                table[key] = float(words[1])
            elif key == "trim" and len(words) == 3:
                table["trim"][int(words[1])] = float(words[2])
            elif key in SPANS and len(words) == 3:
                table[key] = (int(words[1]), int(words[2]))
            elif key == "conversion" and len(words) == 7:
                busy = float(words[2])
                if busy not in (0.0, 1.0):
                    raise TableError(f"line {number} has a busy flag of {words[2]}")
                table["conversions"][int(words[1])] = (busy == 1.0,) + tuple(float(word) for word in words[3:])
            else:
                raise TableError(f"line {number} is not understood: {line!r}")
        except ValueError:
            raise TableError(f"line {number} has a value that is not a number: {line!r}")

    for key in SCALARS + SPANS:
        if key not in table:
            raise TableError(f"the table has no {key} line")
    if sorted(table["trim"]) != list(range(6)):
        raise TableError("the table lacks some of the six trim bits")
    for key in SPANS:
        first, last = table[key]
        missing = [index for index in range(first, last + 1) if index not in table["conversions"]]
        if missing:
            raise TableError(f"the {key} conversions {missing} are missing")
    return table


def contradictions(reads, trip):
    """Steps whose decision disagrees with the interpolated trip by more than the resolution."""
    return [step for step, one in reads if one != (step > trip) and abs(step - trip) > DECISION_RESOLUTION]


def interpolate_trip(points):
    """Least-squares zero of comparator input against column step, with its slope."""
    count = len(points)
    if count < 2:
        raise TableError("the trip needs at least two conversions")
    mean_step = sum(step for step, _ in points) / count
    mean_input = sum(value for _, value in points) / count
    spread = sum((step - mean_step) ** 2 for step, _ in points)
    if spread == 0:
        raise TableError("the trip conversions all have the same step")
    slope = sum((step - mean_step) * (value - mean_input) for step, value in points) / spread
    if slope == 0:
        raise TableError("the comparator input does not move with the step")
    return mean_step - mean_input / slope, slope


def figures(table):
    threshold = table["supply"] / 2
    result = {"notes": []}

    # Calibration length, counted in started conversions
    result["cal_conversions"] = math.ceil((table["done_time"] - table["first_conversion"]) / table["period"] - 1e-9)

    # Final code
    result["final_code"] = sum(1 << bit for bit, level in table["trim"].items() if level > threshold)

    # Decisions of the checked conversions: 1.0 mV reads 1, 0 mV reads 0
    first, last = table["checked"]
    correct = 0
    decisions = {0.0: "", 1000.0: ""}
    for index in range(first, last + 1):
        busy, nominal, dout, _, _ = table["conversions"][index]
        if nominal not in decisions:
            raise TableError(f"checked conversion {index} has a nominal step of {nominal} uV")
        if busy:
            decisions[nominal] += "c"
            continue
        correct += (dout > threshold) == (nominal == 1000.0)
        decisions[nominal] += "1" if dout > threshold else "0"
    result["correct_decisions"] = correct
    result["decisions"] = decisions

    # Trip point from the comparator inputs, checked against the decisions
    first, last = table["trip"]
    points = []
    reads = []
    for index in range(first, last + 1):
        busy, _, dout, step, value = table["conversions"][index]
        if busy:
            result["notes"].append(f"trip conversion {index} still carries the calibration step")
            return result
        points.append((step, value))
        reads.append((step, dout > threshold))
    largest = max(abs(value) for _, value in points)
    if largest > LINEAR_INPUT:
        result["notes"].append(f"a comparator input of {largest * 1e3:.0f} mV is beyond the linear range")
        return result
    trip, slope = interpolate_trip(points)
    result["trip_gain_vv"] = slope
    disagreeing = contradictions(reads, trip)
    result["trip_contradictions"] = len(disagreeing)
    if disagreeing:
        steps = ", ".join(f"{step * 1e6:.1f}" for step in disagreeing)
        result["notes"].append(f"the decisions at {steps} uV contradict the interpolated trip of {trip * 1e6:.1f} uV")
        return result
    result["trip_uv"] = trip * 1e6
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    result = bench_table.load("column_figures", "column_table.txt", read_table, figures, TableError, argv)
    if result is None:
        return 1

    if "c" in result["decisions"][0.0] + result["decisions"][1000.0]:
        print("column_figures: checked conversions marked c were still calibrating and count as wrong")
    print(f"column_figures: decisions at 0 mV {result['decisions'][0.0]}, at 1.0 mV {result['decisions'][1000.0]}")
    for note in result["notes"]:
        print(f"column_figures: {note}, so no trip point is given")
    for name in ("correct_decisions", "cal_conversions", "final_code", "trip_uv", "trip_gain_vv",
                 "trip_contradictions"):
        if name in result:
            print(f"{name} = {result[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
