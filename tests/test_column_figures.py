# Column bench figures

import column_figures
import pytest


def make_table(trip_uv=472.0, gain=200.0, wrong=(), done_time=59.1e-6, code=37, factor=1.0,
               trip_reads=None, busy=(), inputs=None):
    lines = [
        "first_conversion 3.75e-06",
        "period 2e-06",
        "supply 1.8",
        f"done_time {done_time}",
    ]
    lines += [f"trim {bit} {1.8 if code >> bit & 1 else 0.0}" for bit in range(6)]
    lines += ["trip 28 30", "checked 31 62"]
    for index in range(28, 31):
        nominal = 400 + 100 * (index - 28)
        step = nominal * factor * 1e-6
        value = inputs[index - 28] if inputs else gain * (step - trip_uv * 1e-6)
        reads = trip_reads[index - 28] if trip_reads else step * 1e6 > trip_uv
        lines.append(f"conversion {index} {int(index in busy)} {nominal} {1.8 if reads else 0.0} {step} {value}")
    for index in range(31, 63):
        nominal = 1000 if (index - 31) % 2 == 0 else 0
        reads = (nominal == 1000) != (index in wrong)
        lines.append(f"conversion {index} {int(index in busy)} {nominal} {1.8 if reads else 0.0} "
                     f"{nominal * 1e-6} {gain * (nominal - trip_uv) * 1e-6}")
    return "\n".join(lines) + "\n"


def run(**options):
    return column_figures.figures(column_figures.read_table(make_table(**options)))


def test_known_table():
    result = run()
    assert result["correct_decisions"] == 32
    assert result["cal_conversions"] == 28
    assert result["final_code"] == 37
    assert result["trip_uv"] == pytest.approx(472.0)
    assert result["trip_gain_vv"] == pytest.approx(200.0)
    assert result["trip_contradictions"] == 0


def test_trip_does_not_depend_on_the_gain():
    assert run(gain=100.0)["trip_uv"] == pytest.approx(472.0)
    assert run(gain=400.0, trip_uv=560.0)["trip_uv"] == pytest.approx(560.0)


def test_trip_follows_the_measured_step_not_the_nominal():
    result = run(trip_uv=300.0, factor=0.5)
    assert result["trip_uv"] == pytest.approx(300.0)


def test_trip_outside_the_three_steps_is_extrapolated():
    assert run(trip_uv=350.0)["trip_uv"] == pytest.approx(350.0)
    assert run(trip_uv=650.0)["trip_uv"] == pytest.approx(650.0)


def test_reversed_input_sign_gives_a_negative_gain():
    result = run(gain=-200.0)
    assert result["trip_gain_vv"] == pytest.approx(-200.0)
    assert result["trip_uv"] == pytest.approx(472.0)


def test_curved_inputs_fit_in_the_least_squares_sense():
    result = run(inputs=(-0.02, 0.0, 0.03), trip_reads=(False, True, True))
    assert result["trip_gain_vv"] == pytest.approx(250.0)
    assert result["trip_uv"] == pytest.approx(500.0 - 1e6 * (0.01 / 3) / 250.0)


def test_contradicting_decision_gives_no_trip():
    result = run(trip_reads=(True, True, True))
    assert "trip_uv" not in result
    assert result["trip_contradictions"] == 1
    assert "400.0" in result["notes"][0]


def test_contradiction_above_the_trip_is_caught_too():
    result = run(trip_uv=430.0, trip_reads=(False, False, False))
    assert "trip_uv" not in result
    assert result["trip_contradictions"] == 2


def test_decision_near_the_trip_is_within_resolution():
    result = run(trip_uv=460.0, trip_reads=(False, False, True))
    assert result["trip_uv"] == pytest.approx(460.0)
    assert result["trip_contradictions"] == 0


def test_decision_just_beyond_the_resolution_is_a_contradiction():
    result = run(trip_uv=440.0, trip_reads=(False, False, True))
    assert "trip_uv" not in result
    assert result["trip_contradictions"] == 1


def test_saturated_input_gives_no_trip():
    result = run(inputs=(-0.3, 0.0, 0.02))
    assert "trip_uv" not in result
    assert "linear range" in result["notes"][0]


def test_trip_still_calibrating_gives_no_trip():
    result = run(busy=(28,))
    assert "trip_uv" not in result
    assert "calibration step" in result["notes"][0]


def test_wrong_decisions_are_counted_both_ways():
    result = run(wrong=(31, 32, 40))
    assert result["correct_decisions"] == 29
    assert result["decisions"][1000.0] == "0" + "1" * 15
    assert result["decisions"][0.0] == "1" + "0" * 3 + "1" + "0" * 11


def test_checked_conversion_still_calibrating_counts_as_wrong():
    result = run(busy=(31, 32))
    assert result["correct_decisions"] == 30
    assert result["decisions"][1000.0].startswith("c1")


def test_code_bits_in_order():
    assert run(code=0b100110)["final_code"] == 38


def test_late_calibration_counts_more_conversions():
    assert run(done_time=3.75e-6 + 30.2e-6)["cal_conversions"] == 16


def test_garbled_line_fails():
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(make_table() + "conversion 3 0 x 1.8 0 0\n")


def test_garbled_busy_flag_fails():
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(make_table() + "conversion 3 0.5 0 1.8 0 0\n")


def test_old_five_column_line_fails():
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(make_table() + "conversion 3 0 1.8 0\n")


def test_missing_conversion_fails():
    text = "\n".join(line for line in make_table().splitlines() if not line.startswith("conversion 29 "))
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(text)


def test_missing_trip_line_fails():
    text = "\n".join(line for line in make_table().splitlines() if not line.startswith("trip "))
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(text)


def test_missing_file_fails(tmp_path):
    assert column_figures.main([str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "column_table.txt").write_text(make_table())
    assert column_figures.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "trip_uv = 472" in out
    assert "correct_decisions = 32" in out
