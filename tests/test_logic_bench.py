# Column model, logic bench and their runner

import os
import re
import shutil
import subprocess
import sys

import logic_bench
import pytest
from conftest import ROOT

CASES = ROOT / "tests/cases"
MODEL = [ROOT / "model/column.sv", ROOT / "rtl/column_logic.sv"]


def simulate(tmp_path, bench, plusargs=()):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed for the model tests"
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, MODEL), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True)
    print(run.stdout)
    return run.stdout


def test_summary_reads_the_count():
    assert logic_bench.summary("code = 5\nfailures = 3\ndone\n", "failures") == 3
    assert logic_bench.summary("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_summary_needs_exactly_one_readable_line():
    for text in ("", "failures: 3\n", "failures = 1\nfailures = 0\n", "failures = three\n", "failures = -1\n",
                 "logic_tb: failures = 0\n"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.summary(text, "failures")


def test_bench_count_is_returned(tmp_path):
    assert logic_bench.run_bench("logic_count_tb", [CASES / "logic_count_tb.sv"], "failures", tmp_path) == 2


def test_bench_failures_stop_the_run(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="expected one line"):
        logic_bench.run_bench("logic_silent_tb", [CASES / "logic_silent_tb.sv"], "failures", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="vvp exited"):
        logic_bench.run_bench("logic_fatal_tb", [CASES / "logic_fatal_tb.sv"], "failures", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.run_bench("logic_count_tb", [CASES / "missing_tb.sv"], "failures", tmp_path)


def test_model_calibrates_to_known_codes(tmp_path):
    # Offset 237.5 uV: code 34 trips at 437.5 uV, code 35 at 537.5 uV
    text = simulate(tmp_path, ROOT / "benches/model_calibration_tb.sv", ["+voff_v=237.5e-6"])
    assert re.search(r"^code = 34$", text, re.MULTILINE)
    assert re.search(r"^trip_uv = 487\.500$", text, re.MULTILINE)
    assert "cascade gain 182.7 V/V" in text

    # LSB 50 uV and half unit 20 uV: code 37 trips at 487.5 uV
    text = simulate(tmp_path, ROOT / "benches/model_calibration_tb.sv",
                    ["+voff_v=237.5e-6", "+lsb_v=50e-6", "+half_v=20e-6", "+division=0.3"])
    assert re.search(r"^code = 37$", text, re.MULTILINE)
    assert re.search(r"^trip_uv = 507\.500$", text, re.MULTILINE)
    assert "cascade gain 60.9 V/V" in text


def test_model_noise_has_its_rms(tmp_path):
    # One rms below the trip point reads 1 in 15.9% of decisions
    text = simulate(tmp_path, CASES / "model_noise_tb.sv", ["+noise_v=100e-6", "+seed=1"])
    ones, decisions = map(int, re.search(r"^ones: (\d+) of (\d+)$", text, re.MULTILINE).groups())
    assert decisions == 400
    assert 0.11 < ones / decisions < 0.21
    assert "unknown decision" not in text

    text = simulate(tmp_path, CASES / "model_noise_tb.sv", ["+noise_v=0"])
    assert re.search(r"^ones: 0 of 400$", text, re.MULTILINE)


def test_logic_benches_pass(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/logic_bench.py")], capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert re.search(r"^failures = 0$", run.stdout, re.MULTILINE)
    assert re.search(r"^unknown_outputs = 0$", run.stdout, re.MULTILINE)
