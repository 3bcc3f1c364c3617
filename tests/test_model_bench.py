# Model bench parsing and arithmetic

import math
import re

import model_bench
import pytest
from conftest import ROOT

CASES = ROOT / "tests/cases/model_bench"

# Figures of noise_table.txt, a table of the noise bench at ff_hot, as noise_figures.py prints them
NOISE_UV = 334.594
DIVISION = 0.635554
STAGE_GAINS = (4.48605, 3.39476, 3.55825, 3.97636)


# Trips and code 32's frozen gain of a model bench run at tt
TRIPS = {24: -789.12e-6, 32: -18.52e-6, 40: 766.14e-6}
FROZEN_GAIN = 166.441


def offset_table_text():
    return (CASES / "offset_table.txt").read_text()


def noise():
    return model_bench.noise_results((CASES / "noise_table.txt").read_text())


def trip_table_text():
    return (CASES / "trip_table.txt").read_text()


# Parameters from the block runs

def test_parameters_known_answer():
    parameters = model_bench.model_parameters(TRIPS, FROZEN_GAIN, noise())
    assert parameters["voff_v"] == pytest.approx(-18.52e-6)
    assert parameters["lsb_v"] == pytest.approx(97.2041e-6, rel=1e-4)
    assert parameters["half_v"] == pytest.approx(48.602e-6, rel=1e-4)
    cascade = parameters["division"] * math.prod(parameters[f"transfer{stage}"] * parameters[f"ratio{stage}"]
                                                 for stage in (1, 2, 3, 4))
    assert cascade == pytest.approx(166.441)


def test_swapped_trips_fail():
    trips = dict(TRIPS)
    trips[24], trips[40] = trips[40], trips[24]
    with pytest.raises(model_bench.BenchError, match="LSB"):
        model_bench.model_parameters(trips, FROZEN_GAIN, noise())


# Trips of the offset run
# The table's conversions lie on lines of 200, 180 and 190 V/V through -20, -820 and 780 uV.

def test_offset_trips_known_answer():
    trips, gain = model_bench.offset_trips(model_bench.read_offset_table(offset_table_text()))
    assert trips[32] == pytest.approx(-20e-6, abs=1e-9)
    assert trips[24] == pytest.approx(-820e-6, abs=1e-9)
    assert trips[40] == pytest.approx(780e-6, abs=1e-9)
    assert gain == pytest.approx(200.0, rel=1e-6)


def negate_column(text, column):
    """The table with one column of its conversion lines negated."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "conversion":
            words[column] = str(-float(words[column]))
        lines.append(" ".join(words))
    return "\n".join(lines)


def test_offset_swapped_sign_fails():
    with pytest.raises(model_bench.BenchError, match="V/V"):
        model_bench.offset_trips(model_bench.read_offset_table(negate_column(offset_table_text(), 4)))


def test_offset_contradicting_decision_fails():
    text = offset_table_text().replace("-0.0009 -0.0144 5.1e-09", "-0.0009 -0.0144 1.8")
    with pytest.raises(model_bench.BenchError, match="contradict"):
        model_bench.offset_trips(model_bench.read_offset_table(text))


def test_offset_beyond_linear_range_fails():
    text = offset_table_text().replace("0.0007 -0.0152", "0.0007 -0.3")
    with pytest.raises(model_bench.BenchError, match="linear"):
        model_bench.offset_trips(model_bench.read_offset_table(text))


@pytest.mark.parametrize("old, new", [("supply 1.8\n", ""), ("conversion 2 32 8e-05 0.02 1.8\n", ""),
                                      ("conversion 6 40", "conversion 6 41"), ("conversion 5 40", "conversion 5 4x"),
                                      ("conversion 4 24", "conversion 4 24.5"), ("0.0036", "0.0O36"),
                                      ("conversion 3 24", "conversion 3 32")])
def test_missing_or_garbled_offset_table_fails(old, new):
    text = offset_table_text().replace(old, new)
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_trips(model_bench.read_offset_table(text))


def test_offset_deck_runs_each_code_twice_or_more():
    text = (ROOT / "benches/model_offset.sp").read_text()
    codes = [int(code) for code in re.findall(r"^let codes\[\d\] = (\d+)$", text, re.MULTILINE)]
    assert sorted(set(codes)) == sorted(model_bench.OFFSET_CODES)
    assert min(codes.count(code) for code in model_bench.OFFSET_CODES) >= 2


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
    assert trip == pytest.approx(469.257e-6, abs=0.01e-6)
    assert slope == pytest.approx(165.178, rel=1e-4)
    assert len(measured) == 2


def test_trip_swapped_sign_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_trip(model_bench.read_trip_table(negate_column(trip_table_text(), 3)), 37)


def test_trip_at_another_code_fails():
    with pytest.raises(model_bench.BenchError, match="code 37"):
        model_bench.transistor_trip(model_bench.read_trip_table(trip_table_text()), 36)


def test_contradicting_decision_fails():
    text = trip_table_text().replace("-0.0166833 5.74007E-09", "-0.0166833 1.8")
    with pytest.raises(model_bench.BenchError, match="contradict"):
        model_bench.transistor_trip(model_bench.read_trip_table(text), 37)


@pytest.mark.parametrize("old, new", [("busy 0\n", ""), ("trim 3 5.41138E-09\n", ""), ("conversion 2", "conversion 7"),
                                      ("0.0163686", "0.0l63686"), ("supply 1.8", "supply")])
def test_missing_or_garbled_trip_table_fails(old, new):
    text = trip_table_text().replace(old, new)
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_trip(model_bench.read_trip_table(text), 37)


# Decks and logs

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
