# Flow figures

import flow_figures
import pytest
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
SETUP = CASES / "flow_timing_ss.rpt"
HOLD = CASES / "flow_timing_ff.rpt"
ROUTE = CASES / "flow_route.log"


def run(capsys, setup=SETUP, hold=HOLD, route=ROUTE):
    status = flow_figures.main(["--setup", str(setup), "--hold", str(hold), "--route", str(route)])
    return status, capsys.readouterr()


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_known_answer(capsys):
    status, output = run(capsys)
    assert status == 0
    assert output.out.splitlines() == [
        "setup_slack_ns = 15.7520",
        "hold_slack_ns = 0.1050",
        "route_violations = 3",
    ]


def test_negative_slack_keeps_its_sign(capsys, tmp_path):
    setup = edited(tmp_path, SETUP, "worst slack max 15.7520", "worst slack max -1.2500")
    status, output = run(capsys, setup=setup)
    assert status == 0
    assert "setup_slack_ns = -1.2500" in output.out.splitlines()


def test_swapped_corners_fail(capsys):
    status, output = run(capsys, setup=HOLD, hold=SETUP)
    assert status == 1
    assert output.out == ""
    assert "corner ff_n40C_1v95" in output.err


@pytest.mark.parametrize("source, old, new, message", [
    (SETUP, "begin worst\n", "", "no worst section"),
    (HOLD, "worst slack min 0.1050\n", "", "worst slack min"),
    (HOLD, "worst slack min 0.1050", "worst slack min INF", "worst slack min"),
    (SETUP, "corner ss_n40C_1v60\n", "", "no corner line"),
    (SETUP, "end check_setup", "Warning: There is 1 input port missing set_input_delay.\n  dout\nend check_setup",
     "check_setup is not clean"),
    (HOLD, "begin check_setup\n", "", "no check_setup section"),
    (SETUP, "corner ss_n40C_1v60\n", "[WARNING STA-0366] port 'doutx' not found.\ncorner ss_n40C_1v60\n",
     "the timer warned"),
])
def test_broken_timing_report_fails(capsys, tmp_path, source, old, new, message):
    path = edited(tmp_path, source, old, new)
    status, output = run(capsys, **{"setup" if source == SETUP else "hold": path})
    assert status == 1
    assert output.out == ""
    assert message in output.err


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("Number of violations = ", "Violations: ", "no violation count"),
])
def test_broken_route_log_fails(capsys, tmp_path, old, new, message):
    route = edited(tmp_path, ROUTE, old, new)
    status, output = run(capsys, route=route)
    assert status == 1
    assert message in output.err


def test_missing_report_fails(capsys, tmp_path):
    status, output = run(capsys, route=tmp_path / "5_2_route.log")
    assert status == 1
    assert output.out == ""
