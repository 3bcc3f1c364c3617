"""Calibration spread script."""

import shutil
import subprocess

import pytest

import calibration_spread
from conftest import ROOT


def parameter_log(**changed):
    values = {name: 1.0 for name in calibration_spread.PARAMETERS}
    values.update(voff_v=0.0, lsb_v=100e-6, half_v=50e-6, noise_v=0.0)
    values.update(changed)
    return "".join(f"param_{name} = {value:g}\n" for name, value in values.items())


def test_reads_parameters():
    parameters = calibration_spread.read_parameters("model bench: block runs\n" + parameter_log(voff_v=-2.5e-05))
    assert parameters["voff_v"] == pytest.approx(-25e-6)
    assert parameters["lsb_v"] == pytest.approx(100e-6)


def test_missing_parameter_fails():
    text = parameter_log().replace("param_noise_v", "noise_v")
    with pytest.raises(calibration_spread.SpreadError, match="param_noise_v"):
        calibration_spread.read_parameters(text)


def test_garbled_parameter_fails():
    with pytest.raises(calibration_spread.SpreadError):
        calibration_spread.read_parameters(parameter_log().replace("param_lsb_v = 0.0001", "param_lsb_v = 1e-4x"))


def test_trip_count_must_match():
    with pytest.raises(calibration_spread.SpreadError):
        calibration_spread.read_trips("trip_uv = 550.000\n", 2)


def test_statistics_known_answer():
    result = calibration_spread.statistics([400.0, 600.0, 700.0])
    assert result["mean_uv"] == pytest.approx(566.667, abs=1e-3)
    assert result["sigma_uv"] == pytest.approx(152.753, abs=1e-3)
    assert result["least_uv"] == 400.0 and result["greatest_uv"] == 700.0
    assert result["inside"] == 2


def test_noiseless_calibrations_agree(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    image = str(tmp_path / "spread.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image] + [str(ROOT / path) for path in calibration_spread.SOURCES],
                   check=True)
    parameters = calibration_spread.read_parameters(parameter_log(division=0.9, ratio1=12.0))
    trips = calibration_spread.read_trips(calibration_spread.simulate(image, parameters, 3, 1), 3)
    assert trips == [550.0, 550.0, 550.0]
