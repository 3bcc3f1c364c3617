# Logic bench and reset test in Icarus Verilog

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/column.sv", ROOT / "rtl/column_logic.sv"]

# Top module, bench source and the count it prints
BENCHES = [
    ("logic_tb", ROOT / "tests/logic_tb.sv", "failures"),
    ("logic_reset_tb", ROOT / "tests/logic_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def summary(text, figure):
    """The count that a bench prints once as 'figure = N'."""
    lines = re.findall(rf"^{figure} = (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise BenchError(f"expected one line '{figure} = N', found {len(lines)}")
    if not re.fullmatch(r"\d+", lines[0].strip()):
        raise BenchError(f"unreadable line '{figure} = {lines[0]}'")
    return int(lines[0])


def run_bench(top, sources, figure, folder):
    """Compile a bench with iverilog, run it with vvp and return its count."""
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    try:
        built = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{top}: iverilog can't run: {error}") from None
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode or not image.is_file():
        raise BenchError(f"{top}: iverilog failed: {(built.stdout + built.stderr).strip()[:400]}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{top}: vvp can't run: {error}") from None
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)

    # Echo the bench with its name in front, so that none of its lines reads as a figure
    for line in (run.stdout + run.stderr).splitlines():
        print(f"{top}: {line}", flush=True)
    if run.returncode:
        raise BenchError(f"{top}: vvp exited with {run.returncode}")
    return summary(run.stdout, figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    counts = {}
    try:
        for top, bench, figure in BENCHES:
            print(f"logic bench: running {top}", flush=True)
            counts[figure] = run_bench(top, [*SOURCES, bench], figure, folder)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for figure, count in counts.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
