# Column bench figures

import column_figures
import pytest


def make_table(trip_uv=472.0, wrong=(), done_time=59.1e-6, code=37, factor=1.0, staircase=None):
    lines = [
        "first_conversion 3.75e-06",
        "period 2e-06",
        "supply 1.8",
        f"done_time {done_time}",
    ]
    lines += [f"trim {bit} {1.8 if code >> bit & 1 else 0.0}" for bit in range(6)]
    lines += ["staircase 29 49", "checked 51 82"]
    for index in range(29, 50):
        nominal = 250 + 25 * (index - 29)
        measured = nominal * factor * 1e-6
        reads = staircase[index - 29] if staircase else measured * 1e6 >= trip_uv
        lines.append(f"conversion {index} {nominal} {1.8 if reads else 0.0} {measured}")
    for index in range(51, 83):
        nominal = 1000 if (index - 51) % 2 == 0 else 0
        reads = (nominal == 1000) != (index in wrong)
        lines.append(f"conversion {index} {nominal} {1.8 if reads else 0.0} {nominal * 1e-6}")
    return "\n".join(lines) + "\n"


def test_known_table():
    result = column_figures.figures(column_figures.read_table(make_table()))
    assert result["correct_decisions"] == 32
    assert result["cal_conversions"] == 28
    assert result["final_code"] == 37
    assert result["trip_uv"] == pytest.approx(462.5)


def test_wrong_decisions_are_counted_both_ways():
    result = column_figures.figures(column_figures.read_table(make_table(wrong=(51, 52, 60))))
    assert result["correct_decisions"] == 29
    assert result["decisions"][1000.0] == "0" + "1" * 15
    assert result["decisions"][0.0] == "1" + "0" * 3 + "1" + "0" * 11


def test_trip_follows_the_measured_step_not_the_nominal():
    result = column_figures.figures(column_figures.read_table(make_table(trip_uv=230.0, factor=0.5)))
    assert result["trip_uv"] == pytest.approx((225.0 + 237.5) / 2)


def test_trip_from_a_reversed_staircase_is_flagged():
    reads = [False] * 8 + [True, False] + [True] * 11
    result = column_figures.figures(column_figures.read_table(make_table(staircase=reads)))
    assert result["staircase_reversals"] == 1
    assert result["trip_uv"] == pytest.approx((475 + 450) / 2)


def test_unbounded_staircase_gives_no_trip():
    result = column_figures.figures(column_figures.read_table(make_table(trip_uv=100.0)))
    assert "trip_uv" not in result


def test_code_bits_in_order():
    result = column_figures.figures(column_figures.read_table(make_table(code=0b100110)))
    assert result["final_code"] == 38


def test_late_calibration_counts_more_conversions():
    result = column_figures.figures(column_figures.read_table(make_table(done_time=3.75e-6 + 30.2e-6)))
    assert result["cal_conversions"] == 16


def test_garbled_line_fails():
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(make_table() + "conversion 3 x 1.8\n")


def test_missing_conversion_fails():
    text = "\n".join(line for line in make_table().splitlines() if not line.startswith("conversion 60 "))
    with pytest.raises(column_figures.TableError):
        column_figures.read_table(text)


def test_missing_file_fails(tmp_path, capsys):
    assert column_figures.main([str(tmp_path)]) == 1
