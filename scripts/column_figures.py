#!/usr/bin/env python3
"""Column bench figures

Reads the table that benches/column.sp writes in its run folder and prints the column's figures:
correct_decisions, cal_conversions, trip_uv and final_code.

Table lines:
  first_conversion SECONDS      start of the first conversion after reset release
  period SECONDS                conversion period
  supply VOLTS                  vdd, for the logic thresholds
  done_time SECONDS             cal_done rising
  trim BIT VOLTS                final trim code bits, one line each for 0..5
  staircase FIRST LAST          conversions of the trip staircase
  checked FIRST LAST            conversions checked for 0 mV and 1.0 mV
  conversion INDEX NOMINAL_UV DOUT_VOLTS STEP_VOLTS
      nominal step, dout one conversion later, and the step measured on the column
"""

import math
import os
import sys

SCALARS = ("first_conversion", "period", "supply", "done_time")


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
            elif key in ("staircase", "checked") and len(words) == 3:
                table[key] = (int(words[1]), int(words[2]))
            elif key == "conversion" and len(words) == 5:
                table["conversions"][int(words[1])] = (float(words[2]), float(words[3]), float(words[4]))
            else:
                raise TableError(f"line {number} is not understood: {line!r}")
        except ValueError:
            raise TableError(f"line {number} has a value that is not a number: {line!r}")

    for key in SCALARS + ("staircase", "checked"):
        if key not in table:
            raise TableError(f"the table has no {key} line")
    if sorted(table["trim"]) != list(range(6)):
        raise TableError("the table lacks some of the six trim bits")
    for key in ("staircase", "checked"):
        first, last = table[key]
        missing = [index for index in range(first, last + 1) if index not in table["conversions"]]
        if missing:
            raise TableError(f"the {key} conversions {missing} are missing")
    return table


def figures(table):
    threshold = table["supply"] / 2
    result = {}

    # Calibration length, counted in started conversions
    result["cal_conversions"] = math.ceil((table["done_time"] - table["first_conversion"]) / table["period"] - 1e-9)

    # Final code
    result["final_code"] = sum(1 << bit for bit, level in table["trim"].items() if level > threshold)

    # Decisions of the checked conversions: 1.0 mV reads 1, 0 mV reads 0
    first, last = table["checked"]
    correct = 0
    decisions = {0.0: "", 1000.0: ""}
    for index in range(first, last + 1):
        nominal, dout, _ = table["conversions"][index]
        if nominal not in decisions:
            raise TableError(f"checked conversion {index} has a nominal step of {nominal} uV")
        correct += (dout > threshold) == (nominal == 1000.0)
        decisions[nominal] += "1" if dout > threshold else "0"
    result["correct_decisions"] = correct
    result["decisions"] = decisions

    # Trip point from the staircase, in measured column volts
    first, last = table["staircase"]
    zeros = []
    ones = []
    for index in range(first, last + 1):
        _, dout, step = table["conversions"][index]
        (ones if dout > threshold else zeros).append(step)
    if zeros and ones:
        result["trip_uv"] = (max(zeros) + min(ones)) / 2 * 1e6
        result["staircase_reversals"] = sum(1 for zero in zeros for one in ones if zero >= one)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "column_table.txt")
    print(f"column_figures: reading {path}")
    try:
        with open(path) as handle:
            table = read_table(handle.read())
        result = figures(table)
    except (OSError, TableError) as error:
        print(f"column_figures: {error}", file=sys.stderr)
        return 1

    print(f"column_figures: decisions at 0 mV {result['decisions'][0.0]}, at 1.0 mV {result['decisions'][1000.0]}")
    for name in ("correct_decisions", "cal_conversions", "final_code", "trip_uv", "staircase_reversals"):
        if name in result:
            print(f"{name} = {result[name]:g}")
    if "trip_uv" not in result:
        print("column_figures: the staircase never changed its decision, so it does not bound the trip point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
