# Model bench parsing and arithmetic

import math

import model_bench
import pytest
from conftest import ROOT

CASES = ROOT / "tests/cases/model_bench"

# Figures of noise_table.txt, a table of the noise bench at ff_hot, as noise_figures.py prints them
NOISE_UV = 334.594
DIVISION = 0.635554
STAGE_GAINS = (4.48605, 3.39476, 3.55825, 3.97636)


def offset_logs():
    return {code: (CASES / f"offset_code{code}.log").read_text() for code in (24, 32, 40)}


def noise():
    return model_bench.noise_results((CASES / "noise_table.txt").read_text())


def trip_table_text():
    return (CASES / "trip_table.txt").read_text()


# Parameters from the block runs

def test_parameters_known_answer():
    parameters, trips, gain = model_bench.model_parameters(offset_logs(), noise())
    assert trips[24] == pytest.approx(-789.12e-6)
    assert parameters["voff_v"] == pytest.approx(-18.52e-6)
    assert parameters["lsb_v"] == pytest.approx(97.2041e-6, rel=1e-4)
    assert parameters["half_v"] == pytest.approx(48.602e-6, rel=1e-4)
    assert gain == pytest.approx(166.441)
    cascade = parameters["division"] * math.prod(parameters[f"transfer{stage}"] * parameters[f"ratio{stage}"]
                                                 for stage in (1, 2, 3, 4))
    assert cascade == pytest.approx(166.441)


def test_swapped_trips_fail():
    logs = offset_logs()
    logs[24], logs[40] = logs[40], logs[24]
    with pytest.raises(model_bench.BenchError, match="LSB"):
        model_bench.model_parameters(logs, noise())


@pytest.mark.parametrize("replacement", ["", "offset_uv = fast\n", "offset_uv = nan\n",
                                         "offset_uv = -18.52\noffset_uv = -18.52\n"])
def test_missing_or_garbled_offset_fails(replacement):
    logs = offset_logs()
    logs[32] = logs[32].replace("offset_uv = -18.52\n", replacement)
    with pytest.raises(model_bench.BenchError):
        model_bench.model_parameters(logs, noise())


def test_noise_known_answer():
    result = noise()
    assert result["noise_uv"] == pytest.approx(NOISE_UV, rel=1e-4)
    assert result["input_division"] == pytest.approx(DIVISION, rel=1e-4)
    assert result["stage_gains"] == pytest.approx(STAGE_GAINS, rel=1e-4)
    assert result["input_division"] * math.prod(result["stage_gains"]) == pytest.approx(result["gain_vv"])


def test_noise_table_without_signal_fails():
    text = "\n".join(line for line in (CASES / "noise_table.txt").read_text().splitlines()
                     if not line.startswith("signal"))
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_results(text)


def test_noise_table_with_unsettled_references_fails():
    with pytest.raises(model_bench.BenchError, match="no noise figure"):
        model_bench.noise_results((CASES / "noise_table_unsettled.txt").read_text())


# Model log

def test_model_result_known_answer():
    assert model_bench.model_result((CASES / "model.log").read_text()) == (
        37, pytest.approx(471.497e-6), pytest.approx(426.949e-6))


@pytest.mark.parametrize("old, new", [("code = 37\n", ""), ("code = 37", "code = 3x"), ("code = 37", "code = 64"),
                                      ("bypass_trip_uv = 426.949\n", "")])
def test_missing_or_garbled_model_log_fails(old, new):
    text = (CASES / "model.log").read_text().replace(old, new)
    with pytest.raises(model_bench.BenchError):
        model_bench.model_result(text)


def test_model_calibrates_to_its_parameters(tmp_path):
    parameters = {"voff_v": 30e-6, "lsb_v": 100e-6, "half_v": 50e-6, "noise_v": 0.0}
    code, trip, bypass_trip = model_bench.model_result(model_bench.run_model(parameters, tmp_path))
    assert code == 36
    assert bypass_trip == pytest.approx(430e-6)
    assert trip == pytest.approx(480e-6)


# Transistor trip

def test_trip_known_answer():
    trip, slope, measured = model_bench.transistor_trip(model_bench.read_trip_table(trip_table_text()), 37)
    assert trip == pytest.approx(469e-6, abs=0.1e-6)
    assert slope == pytest.approx(165.0, rel=1e-3)
    assert len(measured) == 4


def test_trip_swapped_sign_fails():
    lines = []
    for line in trip_table_text().splitlines():
        words = line.split()
        if words[0] == "conversion":
            words[3] = str(-float(words[3]))
        lines.append(" ".join(words))
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_trip(model_bench.read_trip_table("\n".join(lines)), 37)


def test_trip_at_another_code_fails():
    with pytest.raises(model_bench.BenchError, match="code 37"):
        model_bench.transistor_trip(model_bench.read_trip_table(trip_table_text()), 36)


def test_contradicting_decision_fails():
    text = trip_table_text().replace("0.000277 -0.03168 5.6e-09", "0.000277 -0.03168 1.8")
    with pytest.raises(model_bench.BenchError, match="contradict"):
        model_bench.transistor_trip(model_bench.read_trip_table(text), 37)


@pytest.mark.parametrize("old, new", [("busy 0\n", ""), ("trim 3 5.9e-09\n", ""), ("conversion 2", "conversion 7"),
                                      ("0.01782", "0.0l782"), ("supply 1.8", "supply")])
def test_missing_or_garbled_trip_table_fails(old, new):
    text = trip_table_text().replace(old, new)
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_trip(model_bench.read_trip_table(text), 37)


# Decks and logs

def test_set_code_ties_each_bit():
    text = model_bench.set_code((ROOT / "benches/offset.sp").read_text(), 33)
    assert "rcode5 code_high code5 2k" in text
    assert "rcode1 0 code1 2k" in text
    assert "rcode0 code_high code0 2k" in text


def test_set_code_without_code_lines_fails():
    text = (ROOT / "benches/offset.sp").read_text().replace("rcode3 0 code3 2k\n", "")
    with pytest.raises(model_bench.BenchError):
        model_bench.set_code(text, 31)


def test_set_param_needs_one_line():
    text = (ROOT / "benches/model_trip.sp").read_text()
    assert ".param code = 37\n" in model_bench.set_param(text, "code", 37)
    with pytest.raises(model_bench.BenchError):
        model_bench.set_param(text, "step", 1)


def test_deck_keeps_title_and_sets_root():
    text = model_bench.deck("Title\n.include $ROOT/x.spice\n", "h.spice", "n.spice", ["leaf.spice"])
    assert text.splitlines()[:4] == ["Title", ".include h.spice", ".include n.spice", ".include leaf.spice"]
    assert f".include {ROOT}/x.spice" in text


def test_error_in_log_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("Error: no such vector v(outp)\n", "offset")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log("Fatal: Pclm = -0.00102272 is not positive.\n", "model_trip")
    with pytest.raises(model_bench.BenchError):
        model_bench.analysis_seconds("timepoints = 3\n", "offset")


def test_main_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
