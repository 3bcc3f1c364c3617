# Noise bench figures

import math
import shutil
import subprocess

import noise_figures
import pytest
from conftest import ROOT

KELVIN = 300.0
KT = noise_figures.BOLTZMANN * KELVIN

# Pixel step of the synthetic table: 1 mV on the column, 0.6 mV on the input, and stage outputs
# of 5, 20, 80 and 160 mV, so stages 2 to 4 have gains of 4, 4 and 2
SIGNAL_STAGES = (5e-3, 20e-3, 80e-3, 160e-3)
TO_COMPARATOR = {stage: SIGNAL_STAGES[3] / SIGNAL_STAGES[stage - 1] for stage in (1, 2, 3, 4)}
STAGE_GAIN = {2: 4.0, 3: 4.0, 4: 2.0}
GAIN = 160.0

# Term, conversion, stage, node capacitance, wanted uV
TERMS = (
    ("input", 2, 1, 1.5e-12, 3.0),
    ("release2", 2, 2, 110e-15, 20.0),
    ("gate1n", 3, 1, 100e-15, 40.0),
    ("release3", 3, 3, 110e-15, 6.0),
    ("gate1p", 4, 1, 95e-15, 25.0),
    ("release4", 4, 4, 18e-15, 4.0),
    ("reset1n", 5, 1, 5e-12, 7.0),
    ("reset1p", 6, 1, 4.8e-12, 5.0),
    ("release1", 7, 1, 1.1e-12, 30.0),
    ("gate2n", 8, 2, 50e-15, 18.0),
    ("gate2p", 9, 2, 52e-15, 12.0),
)


def own_effect(capacitance, stage, wanted_uv, charge, sides=2):
    """Stage output change that gives wanted_uv after referral."""
    return wanted_uv * 1e-6 * GAIN * charge / (TO_COMPARATOR[stage] * math.sqrt(sides * KT * capacitance))


def make_table(terms=TERMS, drop=(), extra="", vpre_uv=0.5):
    rows = {index: [0.0] * 8 for index in range(0, 13)}
    rows[12] = [*SIGNAL_STAGES, 0.0, 1e-3, 0.0, 0.6e-3]

    # Build each test conversion stage by stage, passing on what the stage before it carries
    effects = {}
    charges = []
    for name, index, stage, capacitance, wanted in terms:
        charge = capacitance * 1e-3
        effects.setdefault(index, {})[stage] = own_effect(capacitance, stage, wanted, charge)
        motion = 2e-4 + 1e-5 * index
        charges.append(f"charge {name} {index} {stage} 2 {charge} {charge / capacitance + motion} "
                       f"{2e-4 + 1e-5} {2e-4 + 1e-4}")
    # A test that first reaches a later stage also couples a little back into stage 1
    for index, own in effects.items():
        lowest = min(own)
        values = []
        passed = 0.0
        for stage in (1, 2, 3, 4):
            if stage < lowest:
                values.append(3e-6 if stage == 1 else 0.0)
                continue
            passed = (STAGE_GAIN[stage] * passed if stage > lowest else 0.0) + own.get(stage, 0.0)
            values.append(passed)
        rows[index][:4] = values

    # Vpre step of 1 mV on 100 pF in conversion 11
    rows[11][3] = vpre_uv * 1e-6 * GAIN * 1e-3 / math.sqrt(KT / 100e-12)

    lines = [f"kelvin {KELVIN}", "reference 1", "reference 10", "signal 12", "vpre 11 1e-3 100e-12",
             "comparator 1e-3", "continuous sink 30", "continuous pixel 150", "continuous bias 1",
             "transfer 1 0.4 release1 reset1n", "transfer 2 0.25 release2 512e-15",
             "transfer 3 0.25 release3 512e-15", "transfer 4 0.25 release4 67e-15"]
    lines += [f"conversion {index} " + " ".join(str(value) for value in row) for index, row in rows.items()]
    lines += charges
    lines = [line for line in lines if not any(line.startswith(prefix) for prefix in drop)]
    return "\n".join(lines) + "\n" + extra


def test_synthetic_table_gives_each_term():
    result = noise_figures.figures(noise_figures.read_table(make_table()))
    assert result["gain_vv"] == pytest.approx(GAIN)
    assert result["input_division"] == pytest.approx(0.6)
    for name, _, _, capacitance, wanted in TERMS:
        assert result["terms"][name]["uv"] == pytest.approx(wanted, rel=1e-6), name
        assert result["terms"][name]["capacitance"] == pytest.approx(capacitance, rel=1e-6), name
    assert result["noise_gate_hold1n_uv"] == pytest.approx(40.0)
    assert result["noise_gate_hold1p_uv"] == pytest.approx(25.0)
    assert result["noise_gate_holds1_uv"] == pytest.approx(math.hypot(40.0, 25.0))
    assert result["noise_reset1_uv"] == pytest.approx(math.hypot(7.0, 5.0))
    assert result["noise_gate_holds2_uv"] == pytest.approx(math.hypot(18.0, 12.0))
    assert result["noise_vpre_uv"] == pytest.approx(0.5)
    assert result["noise_comparator_uv"] == pytest.approx(1e3 / GAIN)


def test_transfer_and_total_by_hand():
    result = noise_figures.figures(noise_figures.read_table(make_table()))

    # Stage 1 transfer from the release1 charge and Ct from the reset1n node
    per_charge = 30.0e-6 / math.sqrt(2 * KT * 1.1e-12)
    spread = (1 - 0.4 ** 2) + (1 - 0.4) ** 2
    assert result["noise_transfer1_uv"] == pytest.approx(math.sqrt(4 * KT * 5e-12 * spread) * per_charge * 1e6)

    parts = [30.0, 1.0, 0.5, 3.0, math.hypot(40.0, 25.0), math.hypot(7.0, 5.0), 30.0, math.hypot(18.0, 12.0),
             20.0, 6.0, 4.0, result["noise_transfer1_uv"], result["noise_transfer234_uv"], 1e3 / GAIN]
    assert result["noise_uv"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)))
    assert result["noise_with_pixel_uv"] == pytest.approx(math.hypot(result["noise_uv"], 150.0))


def test_gate_terms_follow_their_own_lines_in_both_orders():
    swapped = tuple((name, index, stage, capacitance, {"gate1n": 25.0, "gate1p": 40.0}.get(name, wanted))
                    for name, index, stage, capacitance, wanted in TERMS)
    result = noise_figures.figures(noise_figures.read_table(make_table(swapped)))
    assert result["noise_gate_hold1n_uv"] == pytest.approx(25.0)
    assert result["noise_gate_hold1p_uv"] == pytest.approx(40.0)
    assert result["noise_gate_holds1_uv"] == pytest.approx(math.hypot(40.0, 25.0))


def loud(name, level):
    return tuple((term, index, stage, capacitance, level if term == name else wanted)
                 for term, index, stage, capacitance, wanted in TERMS)


def test_tests_sharing_a_conversion_are_taken_apart_in_both_orders():
    result = noise_figures.figures(noise_figures.read_table(make_table(loud("gate1n", 400.0))))
    assert result["terms"]["gate1n"]["uv"] == pytest.approx(400.0)
    assert result["terms"]["release3"]["uv"] == pytest.approx(6.0)
    result = noise_figures.figures(noise_figures.read_table(make_table(loud("release3", 400.0))))
    assert result["terms"]["gate1n"]["uv"] == pytest.approx(40.0)
    assert result["terms"]["release3"]["uv"] == pytest.approx(400.0)


def test_reference_drift_is_removed():
    text = make_table()
    drifted = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "conversion":
            index = int(words[1])
            values = [float(word) for word in words[2:]]
            values[3] += 2e-6 * index
            line = f"conversion {index} " + " ".join(str(value) for value in values)
        drifted.append(line)
    result = noise_figures.figures(noise_figures.read_table("\n".join(drifted) + "\n"))
    assert result["reference_drift_uv"] == pytest.approx(18.0)
    assert result["terms"]["release4"]["uv"] == pytest.approx(4.0, rel=1e-6)


def test_missing_gate_line_fails():
    with pytest.raises(noise_figures.TableError, match="gate1p"):
        noise_figures.read_table(make_table(drop=("charge gate1p ",)))


def test_missing_signal_fails():
    with pytest.raises(noise_figures.TableError, match="signal"):
        noise_figures.read_table(make_table(drop=("signal ",)))


def test_missing_test_conversion_fails():
    with pytest.raises(noise_figures.TableError, match="missing"):
        noise_figures.read_table(make_table(drop=("conversion 5 ",)))


def test_failed_measure_fails():
    with pytest.raises(noise_figures.TableError, match="failed measure"):
        noise_figures.read_table(make_table(extra="conversion 11 0 0 0 1E+99 0 0 0 0\n"))


def test_garbled_line_fails():
    with pytest.raises(noise_figures.TableError):
        noise_figures.read_table(make_table(extra="charge gate2n 8 2 2 x 1e-3 0 0\n"))


def test_two_tests_at_one_stage_fail():
    with pytest.raises(noise_figures.TableError, match="two tests"):
        noise_figures.read_table(make_table(extra="charge extra 3 1 2 1e-16 1e-3 0 0\n"))


def test_missing_file_fails(tmp_path):
    assert noise_figures.main([str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "noise_table.txt").write_text(make_table())
    assert noise_figures.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "noise_gate_hold1n_uv = 40" in out
    assert "noise_uv = " in out


# Known answer of tests/cases/noise_referral.sp, by hand
CB, CX, CC, CG, CY = 1e-12, 1e-12, 0.2e-12, 0.05e-12, 0.1e-12
GAIN1, GAIN2, STORED = 10.0, 4.0, 0.75


def test_referral_of_known_holds(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the referral case"
    print("noise referral: running tests/cases/noise_referral.sp")
    run = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/noise_referral.sp")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = noise_figures.read_table((tmp_path / "noise_table.txt").read_text(), complete=False)
    result = noise_figures.refer(table)
    kt = noise_figures.BOLTZMANN * table["kelvin"]
    assert table["kelvin"] == pytest.approx(300.15)

    # The gate hold sees Cg and Cc in series with x, whose own hold is open
    gate_node = CG + CC * (CB + CX) / (CC + CB + CX)
    column_to_gate = CB / (CB + CX + CC * CG / (CC + CG)) * CC / (CC + CG)
    gate = result["terms"]["gate1n"]
    assert gate["capacitance"] == pytest.approx(gate_node, rel=0.02)
    expected_gate = (1 - STORED) * math.sqrt(kt / gate_node) / column_to_gate * 1e6
    print(f"noise referral: gate hold {gate['uv']:.2f} uV against {expected_gate:.2f} uV by hand")
    assert gate["uv"] == pytest.approx(expected_gate, rel=0.1)
    assert gate["input_ratio"] == pytest.approx((1 - STORED) * (CC + CG) / CC, rel=0.1)

    # Stage 2's hold sees Cy alone and is referred through stage 1's gain
    release = result["terms"]["release2"]
    assert release["capacitance"] == pytest.approx(CY, rel=0.02)
    expected_release = math.sqrt(kt / CY) / (GAIN1 * column_to_gate) * 1e6
    print(f"noise referral: stage 2 hold {release['uv']:.2f} uV against {expected_release:.2f} uV by hand")
    assert release["uv"] == pytest.approx(expected_release, rel=0.1)

    # The input hold opens while the gate is held, so the gate never sees its charge
    entry = result["terms"]["input"]
    assert entry["capacitance"] == pytest.approx(CB + CX + CC, rel=0.02)
    assert entry["uv"] < 0.01 * expected_gate
    assert abs(result["gain_vv"]) == pytest.approx(GAIN1 * GAIN2 * column_to_gate, rel=0.02)
