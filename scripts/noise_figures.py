#!/usr/bin/env python3
"""Noise bench figures"""

import math
import sys

import bench_table

BOLTZMANN = 1.380649e-23

# Sampled terms, each the root sum of squares of the test charges listed
SAMPLED = (
    ("noise_input_hold_uv", ("input",)),
    ("noise_gate_hold1n_uv", ("gate1n",)),
    ("noise_gate_hold1p_uv", ("gate1p",)),
    ("noise_gate_holds1_uv", ("gate1n", "gate1p")),
    ("noise_reset1_uv", ("reset1n", "reset1p")),
    ("noise_release1_uv", ("release1",)),
    ("noise_gate_holds2_uv", ("gate2n", "gate2p")),
    ("noise_release2_uv", ("release2",)),
    ("noise_release3_uv", ("release3",)),
    ("noise_release4_uv", ("release4",)),
)

# Terms of noise_uv, besides the transfer, vpre and comparator terms
TOTAL_SAMPLED = ("noise_input_hold_uv", "noise_gate_holds1_uv", "noise_reset1_uv", "noise_release1_uv",
                 "noise_gate_holds2_uv", "noise_release2_uv", "noise_release3_uv", "noise_release4_uv")
CONTINUOUS = ("sink", "bias", "pixel")

# Stage 1 gates whose effect a volt is compared with the pixel step's a volt on inp
# Each input step drives two gates of a side, so a wholly unstored gate reaches about 0.55.
GATE_RATIOS = {"gate1n": "gate_hold1n_ratio", "gate1p": "gate_hold1p_ratio"}
QUANTITIES = ("d1", "d2", "d3", "d4", "column_before", "column_after", "input_before", "input_after")

# Largest value that a measure can give, above the sentinel that the bench writes for a failed one
LARGEST = 1e90


class TableError(Exception):
    pass


# Table lines, written by benches/noise.sp into its run folder
#   kelvin K
#   conversion INDEX D1 D2 D3 D4 COLUMN_BEFORE COLUMN_AFTER INPUT_BEFORE INPUT_AFTER
#       stage outputs at each hand-off (D4 at the strobe), and the column (colref - col) and the input
#       (inn - inp) before and after the pixel step's window
#   reference INDEX                       conversions with no test, at least two
#   signal INDEX                          conversion with the pixel step
#   charge TERM INDEX STAGE SIDES COULOMBS JUMP FIRST_JUMP LAST_JUMP
#       test charge on a switch's node, with the node's change across it in its own conversion and at
#       the same instants of the first and last references, STAGE the first stage output that it
#       reaches and SIDES the switches it stands for
#   transfer STAGE X RELEASE_TERM CT      CT in farads or the term whose node gives it
#   vpre INDEX VOLTS FARADS
#   comparator VOLTS
#   continuous NAME UV
def read_table(text, complete=True):
    table = {"conversions": {}, "references": [], "charges": {}, "transfers": {}, "continuous": {}}

    def number(word, line_number):
        try:
            value = float(word)
        except ValueError:
            raise TableError(f"line {line_number} has {word!r} where a number belongs")
        if not math.isfinite(value) or abs(value) >= LARGEST:
            raise TableError(f"line {line_number} holds a failed measure ({word})")
        return value

    def index(word, line_number):
        try:
            return int(word)
        except ValueError:
            raise TableError(f"line {line_number} has {word!r} where a conversion index belongs")

    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key, values = words[0], words[1:]
        count = len(values)
        if key == "kelvin" and count == 1:
            table["kelvin"] = number(values[0], line_number)
        elif key == "conversion" and count == 1 + len(QUANTITIES):
            table["conversions"][index(values[0], line_number)] = dict(
                zip(QUANTITIES, (number(word, line_number) for word in values[1:])))
        elif key == "reference" and count == 1:
            table["references"].append(index(values[0], line_number))
        elif key == "signal" and count == 1:
            table["signal"] = index(values[0], line_number)
        elif key == "charge" and count == 8:
            stage = index(values[2], line_number)
            sides = index(values[3], line_number)
            if stage not in (1, 2, 3, 4) or sides not in (1, 2):
                raise TableError(f"line {line_number} has a stage or side count out of range")
            table["charges"][values[0]] = {
                "conversion": index(values[1], line_number), "stage": stage, "sides": sides,
                "charge": number(values[4], line_number), "test_jump": number(values[5], line_number),
                "reference_jumps": (number(values[6], line_number), number(values[7], line_number))}
        elif key == "transfer" and count == 4:
            try:
                capacitance = float(values[3])
            except ValueError:
                capacitance = values[3]
            table["transfers"][index(values[0], line_number)] = {
                "x": number(values[1], line_number), "release": values[2], "capacitance": capacitance}
        elif key == "vpre" and count == 3:
            table["vpre"] = {"conversion": index(values[0], line_number),
                             "volts": number(values[1], line_number),
                             "capacitance": number(values[2], line_number)}
        elif key == "comparator" and count == 1:
            table["comparator"] = number(values[0], line_number)
        elif key == "continuous" and count == 2:
            table["continuous"][values[0]] = number(values[1], line_number)
        else:
            raise TableError(f"line {line_number} is not understood: {line!r}")

    check_table(table, complete)
    return table


def check_table(table, complete):
    for key in ("kelvin", "signal") + (("vpre", "comparator") if complete else ()):
        if key not in table:
            raise TableError(f"the table has no {key} line")
    if len(set(table["references"])) < 2:
        raise TableError("the table needs two reference conversions")

    # Require every term of the bench's figures
    if complete:
        for name in CONTINUOUS:
            if name not in table["continuous"]:
                raise TableError(f"the table has no continuous {name} line")
        needed = {term for _, terms in SAMPLED for term in terms}
        missing = sorted(needed - set(table["charges"]))
        if missing:
            raise TableError(f"the table lacks the test charges {missing}")
        for stage in (1, 2, 3, 4):
            if stage not in table["transfers"]:
                raise TableError(f"the table has no transfer line for stage {stage}")

    used = list(table["references"]) + [table["signal"]]
    if "vpre" in table:
        used.append(table["vpre"]["conversion"])
    used += [test["conversion"] for test in table["charges"].values()]
    absent = sorted(set(used) - set(table["conversions"]))
    if absent:
        raise TableError(f"the conversions {absent} are missing")

    for stage, transfer in table["transfers"].items():
        if transfer["release"] not in table["charges"]:
            raise TableError(f"the stage {stage} transfer names the unknown term {transfer['release']}")
        if isinstance(transfer["capacitance"], str) and transfer["capacitance"] not in table["charges"]:
            raise TableError(f"the stage {stage} transfer takes Ct from the unknown term "
                             f"{transfer['capacitance']}")

    # Take each node's own motion across the pulse on the line between the two references
    first, last = min(table["references"]), max(table["references"])
    for test in table["charges"].values():
        early, late = test["reference_jumps"]
        motion = early + (late - early) * (test["conversion"] - first) / (last - first)
        test["jump"] = test["test_jump"] - motion

    # Allow one test a stage in each conversion, because its stages are read apart
    stages = set()
    for term, test in table["charges"].items():
        key = (test["conversion"], test["stage"])
        if key in stages:
            raise TableError(f"conversion {key[0]} carries two tests at stage {key[1]}")
        stages.add(key)
        if test["conversion"] in table["references"] or test["conversion"] == table["signal"]:
            raise TableError(f"conversion {test['conversion']} is both a test and a reference or the signal")
        if test["jump"] == 0 or test["charge"] == 0:
            raise TableError(f"the test charge {term} or its node's jump is zero")


def reference_line(table, quantity):
    """Least-squares line through the reference conversions, as a function of the index."""
    points = [(index, table["conversions"][index][quantity]) for index in table["references"]]
    mean_index = sum(index for index, _ in points) / len(points)
    mean_value = sum(value for _, value in points) / len(points)
    spread = sum((index - mean_index) ** 2 for index, _ in points)
    slope = sum((index - mean_index) * (value - mean_value) for index, value in points) / spread
    return lambda index: mean_value + slope * (index - mean_index)


def refer(table):
    """Refer every test charge to the column through the pixel step's gain."""
    kt = BOLTZMANN * table["kelvin"]
    lines = {quantity: reference_line(table, quantity) for quantity in QUANTITIES}

    def change(index, quantity):
        return table["conversions"][index][quantity] - lines[quantity](index)

    result = {"notes": []}
    first, last = min(table["references"]), max(table["references"])
    result["reference_drift_uv"] = abs(table["conversions"][last]["d4"] - table["conversions"][first]["d4"]) * 1e6

    # Pixel step: gain to each stage output, and the division onto the input
    signal = table["signal"]
    column = (change(signal, "column_after") - change(signal, "column_before"))
    held = (change(signal, "input_after") - change(signal, "input_before"))
    reached = {stage: change(signal, f"d{stage}") for stage in (1, 2, 3, 4)}
    if column == 0 or any(value == 0 for value in reached.values()):
        raise TableError("the pixel step moved neither the column nor every stage output")
    gain = reached[4] / column
    to_comparator = {stage: reached[4] / reached[stage] for stage in (1, 2, 3, 4)}
    stage_gain = {stage: reached[stage] / reached[stage - 1] for stage in (2, 3, 4)}
    division = held / column
    result["gain_vv"] = gain
    result["input_division"] = division

    # Stages reached first by the tests of each conversion
    tested = {}
    for test in table["charges"].values():
        tested.setdefault(test["conversion"], set()).add(test["stage"])

    def own_change(index, stage):
        """Change at a stage output less what an earlier stage's test in the same conversion passed on."""
        value = change(index, f"d{stage}")
        if stage > 1 and any(earlier < stage for earlier in tested.get(index, ())):
            value -= stage_gain[stage] * change(index, f"d{stage - 1}")
        return value

    # Stage 1 output per volt of the pixel step on inp, whose change is the negative of inn - inp
    per_input_volt = reached[1] / -held

    # Test charges
    terms = {}
    for name, test in table["charges"].items():
        capacitance = test["charge"] / test["jump"]
        if capacitance <= 0:
            raise TableError(f"the node of {name} moved against its test charge")
        effect = own_change(test["conversion"], test["stage"])
        per_charge = effect * to_comparator[test["stage"]] / test["charge"]
        charge_rms = math.sqrt(test["sides"] * kt * capacitance)
        terms[name] = {"capacitance": capacitance, "per_charge": per_charge,
                       "uv": charge_rms * abs(per_charge / gain) * 1e6}
        if test["stage"] == 1:
            terms[name]["input_ratio"] = (effect / test["jump"]) / per_input_volt
    result["terms"] = terms

    return result


def figures(table):
    result = refer(table)
    kt = BOLTZMANN * table["kelvin"]
    gain = result["gain_vv"]
    terms = result["terms"]
    lines = {quantity: reference_line(table, quantity) for quantity in QUANTITIES}

    for figure, names in SAMPLED:
        result[figure] = math.sqrt(sum(terms[name]["uv"] ** 2 for name in names))

    # Transfer noise
    # A transfer device charging Ct in subthreshold leaves kT Ct ((1 - x^2) + (1 - x)^2) on the
    # output, with x its release over its freeze, both counted from its Ct reset. Two devices a side
    # and two sides give four such charges.
    transfer_sq = {}
    for stage, transfer in table["transfers"].items():
        x = transfer["x"]
        capacitance = transfer["capacitance"]
        if isinstance(capacitance, str):
            capacitance = terms[capacitance]["capacitance"]
        spread = (1 - x ** 2) + (1 - x) ** 2
        per_charge = terms[transfer["release"]]["per_charge"]
        transfer_sq[stage] = 4 * kt * capacitance * spread * (per_charge / gain) ** 2
        result[f"stage{stage}_x"] = x
    result["noise_transfer1_uv"] = math.sqrt(transfer_sq[1]) * 1e6
    result["noise_transfer234_uv"] = math.sqrt(transfer_sq[2] + transfer_sq[3] + transfer_sq[4]) * 1e6

    # Vpre, a slow step standing for kT/C of its decoupling
    vpre = table["vpre"]
    index = vpre["conversion"]
    per_volt = (table["conversions"][index]["d4"] - lines["d4"](index)) / vpre["volts"]
    result["noise_vpre_uv"] = math.sqrt(kt / vpre["capacitance"]) * abs(per_volt / gain) * 1e6

    result["noise_comparator_uv"] = table["comparator"] / abs(gain) * 1e6

    # Total, with the pixel left out because it is the signal source
    for name in CONTINUOUS:
        result[f"noise_{name}_uv"] = table["continuous"][name]
    parts = ["noise_sink_uv", "noise_bias_uv", "noise_vpre_uv", *TOTAL_SAMPLED, "noise_transfer1_uv",
             "noise_transfer234_uv", "noise_comparator_uv"]
    total_sq = sum(result[name] ** 2 for name in parts)
    result["noise_uv"] = math.sqrt(total_sq)
    result["noise_with_pixel_uv"] = math.sqrt(total_sq + result["noise_pixel_uv"] ** 2)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    result = bench_table.load("noise_figures", "noise_table.txt", read_table, figures, TableError, argv)
    if result is None:
        return 1

    # Report each test charge's node and referral
    for name, term in result["terms"].items():
        text = f"noise_figures: {name}: {term['capacitance'] * 1e15:.1f} fF, {term['uv']:.2f} uV"
        if "input_ratio" in term:
            text += f", {term['input_ratio']:.3f} of the pixel step per volt on inp"
        print(text)

    for name in ("gain_vv", "input_division", "reference_drift_uv"):
        print(f"{name} = {result[name]:g}")
    for name in GATE_RATIOS:
        print(f"{GATE_RATIOS[name]} = {result['terms'][name]['input_ratio']:g}")
    for name in sorted(key for key in result if key.endswith("_x")):
        print(f"{name} = {result[name]:g}")
    for name, _ in SAMPLED:
        print(f"{name} = {result[name]:g}")
    for name in ("noise_vpre_uv", "noise_transfer1_uv", "noise_transfer234_uv", "noise_comparator_uv",
                 "noise_with_pixel_uv", "noise_uv"):
        print(f"{name} = {result[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
