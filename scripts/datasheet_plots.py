"""Datasheet plots from a sign-off run."""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import column_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# Noise terms as the noise bench names them, largest first at tt
NOISE_TERMS = (
    ("noise_transfer1_uv", "stage 1 transfer"),
    ("noise_gate_holds2_uv", "stage 2 gate holds"),
    ("noise_transfer234_uv", "stages 2 to 4 transfer"),
    ("noise_release1_uv", "stage 1 output release"),
    ("noise_release2_uv", "stage 2 output release"),
    ("noise_gate_holds1_uv", "stage 1 gate holds"),
    ("noise_comparator_uv", "comparator"),
    ("noise_uv", "total"),
)


class RunError(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line of a log, the last one of each name."""
    figures = {}
    for name, value in re.findall(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            raise RunError(f"{name} = {value} is not a number")
    return figures


def offset_of_sample(text):
    """The sample's untrimmed offset in uV, or None where the bench gave no value."""
    figures = read_figures(text)
    if "timepoints" not in figures:
        raise RunError("the offset run did not finish")
    return figures.get("offset_uv")


def noise_terms(text):
    figures = read_figures(text)
    missing = [name for name, _ in NOISE_TERMS if name not in figures]
    if missing:
        raise RunError(f"the noise run lacks {', '.join(missing)}")
    return [figures[name] for name, _ in NOISE_TERMS]


def read(path):
    if not os.path.isfile(path):
        raise RunError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def plot_trip(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        table = column_figures.read_table(read(os.path.join(run, "column", corner, "column_table.txt")))
        first, last = table["trip"]
        steps, inputs, decisions = [], [], []
        for index in range(first, last + 1):
            _, _, dout, step, value = table["conversions"][index]
            steps.append(step * 1e6)
            inputs.append(value * 1e3)
            decisions.append(dout > table["supply"] / 2)
        trip, _ = column_figures.interpolate_trip(list(zip([s * 1e-6 for s in steps], [v * 1e-3 for v in inputs])))
        axes.plot(steps, inputs, "-", color=COLOURS[corner], label=f"{corner}, trip {trip * 1e6:.0f} uV")
        for step, value, one in zip(steps, inputs, decisions):
            axes.plot(step, value, "o", color=COLOURS[corner], fillstyle="full" if one else "none")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("column step, uV")
    axes.set_ylabel("comparator input at strobe, mV")
    axes.set_title("After calibration (filled: reads 1)", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"datasheet_plots: wrote {out}")


def plot_offsets(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for position, corner in enumerate(CORNERS):
        folders = glob.glob(os.path.join(run, "offset", f"{corner}_sample_*"))
        if not folders:
            raise RunError(f"no offset samples at {corner} in {run}")
        values = []
        missing = 0
        for folder in folders:
            value = offset_of_sample(read(os.path.join(folder, "run.log")))
            if value is None:
                missing += 1
            else:
                values.append(value)
        spread = [position + 0.3 * ((index % 7) / 6 - 0.5) for index in range(len(values))]
        label = f"{corner}, {len(values)} of {len(folders)}"
        axes.plot(spread, values, "o", color=COLOURS[corner], markersize=3, label=label)
        print(f"datasheet_plots: {corner} offsets from {min(values):.0f} to {max(values):.0f} uV, "
              f"{missing} samples without a value")
    for limit in (-1900, 1900):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("untrimmed offset, uV")
    axes.set_title("Trip at code 32 before trim, per mismatch sample", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"datasheet_plots: wrote {out}")


def plot_noise(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    width = 0.4
    for offset, corner in ((-width / 2, "tt"), (width / 2, "ff_hot")):
        terms = noise_terms(read(os.path.join(run, "noise", corner, "post.log")))
        axes.barh([index + offset for index in range(len(terms))], terms, height=width,
                  color=COLOURS[corner], label=corner)
    axes.set_yticks(range(len(NOISE_TERMS)), [label for _, label in NOISE_TERMS], fontsize=7)
    axes.invert_yaxis()
    axes.axvline(120, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input-referred noise, uV rms (estimate)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"datasheet_plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run's spec folder.")
    parser.add_argument("run", help="spec folder of a signoff run, such as build/signoff/lodix/spec")
    parser.add_argument("out", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        plot_trip(arguments.run, os.path.join(arguments.out, "trip_decisions.png"))
        plot_offsets(arguments.run, os.path.join(arguments.out, "offset_samples.png"))
        plot_noise(arguments.run, os.path.join(arguments.out, "noise_terms.png"))
    except (RunError, column_figures.TableError) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
