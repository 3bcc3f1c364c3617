# Calibration search against a behavioural comparator

import re
import shutil
import subprocess

from conftest import ROOT


def test_search_ends_inside_the_trim_range(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the search test"
    image = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/column_logic.sv"),
                    str(ROOT / "tests/search_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, "the search bench printed no summary"
    assert int(summary.group(1)) >= 11
    assert summary.group(2) == "0"
