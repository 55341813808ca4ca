import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# FIGURES FROM A LOG
def test_figures_reads_the_last_value_of_each_name():
    log = "rx_unit_ohm = 9.5e4\nnoise line = x\nrx_unit_ohm = 9.7e4\nlock_err_pct = -0.12\n"
    assert model.figures(log, ["rx_unit_ohm", "lock_err_pct"]) == {"rx_unit_ohm": 9.7e4, "lock_err_pct": -0.12}


@pytest.mark.parametrize("log", ["", "rx_unit_ohm = nan\n", "rx_unit_ohm = abc\n", "rx_unit_ohm = inf\n",
                                 "rx_unit = 1\n"])
def test_figures_fails_on_a_missing_or_garbled_value(log):
    with pytest.raises(MeasError):
        model.figures(log, ["rx_unit_ohm"])


def test_spice_numbers():
    assert model.spice_number("40f") == pytest.approx(40e-15)
    assert model.spice_number("21.24meg") == pytest.approx(21.24e6)
    assert model.spice_number("0.1p") == pytest.approx(0.1e-12)
    assert model.spice_number("2") == 2.0
    with pytest.raises(MeasError):
        model.spice_number("4x")


# TOP CELL PASSIVES
def test_top_passives_groups_and_wires():
    groups, wires = model.top_passives(CASES / "model_top.spice")
    assert [fields[0] for fields in groups["r1"]] == ["XR1a", "XR1b"]
    assert [fields[0] for fields in groups["rbs"]] == ["XRbs1", "XRbs2"]
    assert [fields[0] for fields in groups["rbl"]] == ["XRbL1"]
    assert [fields[0] for fields in groups["cs"]] == ["XCs1", "XCs2"]
    assert wires == {"ns": pytest.approx(40e-15), "n5": pytest.approx(0.1e-12)}


def test_top_passives_fails_on_a_missing_group():
    with pytest.raises(MeasError, match="XRbL"):
        model.top_passives(CASES / "model_top_no_rbl.spice")


def test_subcircuits_keeps_the_named_blocks_whole():
    text = (CASES / "model_top.spice").read_text() + ".subckt vcm vcm ib vdd vss\nR1 vcm vss 1k\n.ends vcm\n"
    kept = model.subcircuits(text, ["vcm"])
    assert kept.splitlines() == [".subckt vcm vcm ib vdd vss", "R1 vcm vss 1k", ".ends vcm"]
    with pytest.raises(MeasError, match="fdnr2"):
        model.subcircuits(text, ["vcm", "fdnr2"])


def test_passives_deck_renames_the_ends_and_keeps_the_inner_nodes():
    groups, _ = model.top_passives(CASES / "model_top.spice")
    deck, names = model.passives_deck(groups, "header.inc")
    assert "XR1a a r1_r1a 0 rhigh w=1u l=66.76u" in deck
    assert "XR1b r1_r1a b 0 rhigh w=1u l=66.76u" in deck
    assert "XCs1 b a cap_cmim w=66.42u l=66.42u" in deck  # ns is the b end of Cs
    assert "XCL1 a 0 cap_cmim w=66.42u l=66.42u" in deck
    assert "r1_ohm" in names and "cs_ohm" not in names and "cl_shunt_a_f" in names


# COMMITTED CODE
def test_committed_code_by_iref_scale():
    path = CASES / "model_codes.inc"
    assert [model.committed_code(scale, path) for scale in (1.0, 0.9, 1.1)] == [10, 3, 15]
    with pytest.raises(MeasError):
        model.committed_code(1.2, path)


# STEP RECORD TO RESPONSE
def test_step_to_response_of_a_first_order_lowpass():
    tau, period = 10e-6, 0.5e-6
    times = np.arange(0, 4001) * period
    step = np.concatenate([[0.0], 2.0 * (1.0 - np.exp(-times[1:] / tau))])  # 2 V for a 2 V step: unity gain
    f = np.array([1.0, 1e3, 15.9155e3, 100e3])
    response = model.step_to_response(step, period, 2.0, f)
    exact = 1.0 / (1.0 + 2j * np.pi * f * tau)
    assert np.allclose(np.abs(response[:3]), np.abs(exact[:3]), rtol=2e-4)
    assert abs(response[3]) == pytest.approx(abs(exact[3]), rel=1e-2)  # sampling at 2 MHz: 0.4 % at 100 kHz
    assert np.allclose(np.angle(response[1:]), np.angle(exact[1:]), atol=3e-3)  # lags, not leads


def test_read_step_fails_on_short_or_non_finite_records(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("1.0\n2.0\n")
    with pytest.raises(MeasError):
        model.read_step(path, 3)
    path.write_text("1.0\nnan\n2.0\n")
    with pytest.raises(MeasError):
        model.read_step(path, 3)


def test_check_parameters_fails_on_missing_or_non_finite():
    good = {name: 1.0 for name in ("CS", "RBS", "R1", "R3", "R5", "CL", "RBL", "C_NS", "C_NA", "C_NB", "C_N5", "RX",
                                   "D2_PER_RX", "REQ2_PER_RX", "D4_PER_RX", "REQ4_PER_RX", "OUT_GAIN")}
    model.check_parameters(good)
    for broken in ({**good, "R1": float("nan")}, {k: v for k, v in good.items() if k != "RX"},
                   {**good, "CL": -1.0}):
        with pytest.raises(MeasError):
            model.check_parameters(broken)


# THE MODEL AGAINST ITS OWN EQUATIONS
PARAMETERS = {
    "CS": 39.77e-12, "RBS": 20.0e6, "R1": 395.4e3, "R3": 498.4e3, "R5": 343.8e3, "CL": 39.77e-12,
    "RBL": 21.24e6, "C_NS": 1.2e-12, "C_NA": 1.0e-12, "C_NB": 1.5e-12, "C_N5": 0.9e-12, "RX": 1.0e5, "D2_PER_RX": 3.093e-21,
    "REQ2_PER_RX": 0.376, "TAU2": -40e-9, "D4_PER_RX": 2.514e-21, "REQ4_PER_RX": 1.04, "TAU4": 10e-9,
    "VCM": 1.485, "OUT_GAIN": 0.97, "OUT_SHIFT": 0.7,
}


def phasor(p, f):
    """Nodal solution of the same network at each frequency: in driven with 1, vcm at AC ground."""
    out = []
    for freq in f:
        s = 2j * np.pi * freq
        z2 = p["REQ2_PER_RX"] * p["RX"] + (1 - s * p["TAU2"]) / (s * s * p["D2_PER_RX"] * p["RX"])
        z4 = p["REQ4_PER_RX"] * p["RX"] + (1 - s * p["TAU4"]) / (s * s * p["D4_PER_RX"] * p["RX"])
        ys = s * p["CS"] + 1 / p["RBS"]
        g1, g3, g5 = 1 / p["R1"], 1 / p["R3"], 1 / p["R5"]
        y = np.array([
            [ys + s * p["C_NS"] + g1, -g1, 0, 0],
            [-g1, g1 + g3 + 1 / z2 + s * p["C_NA"], -g3, 0],
            [0, -g3, g3 + g5 + 1 / z4 + s * p["C_NB"], -g5],
            [0, 0, -g5, g5 + s * (p["CL"] + p["C_N5"]) + 1 / p["RBL"]],
        ])
        v = np.linalg.solve(y, np.array([ys, 0, 0, 0]))
        out.append(p["OUT_GAIN"] * v[3])
    return np.array(out)


def test_model_matches_its_equations(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed to run the model"
    f = np.array([1.0, 100.0, 5e3, 15e3, 19e3, 22e3, 40e3, 100e3])
    response = model.model_response(tmp_path, dict(PARAMETERS), 1.485, f, "test")
    exact = phasor(PARAMETERS, f)
    db_error = 20 * np.log10(np.abs(response) / np.abs(exact))
    assert np.all(np.abs(db_error[:6]) < 0.01), db_error
    total = sum(PARAMETERS[name] for name in ("RBS", "R1", "R3", "R5", "RBL"))
    assert abs(response[0]) == pytest.approx(PARAMETERS["OUT_GAIN"] * PARAMETERS["RBL"] / total, rel=1e-3)


def test_model_step_is_half_the_shortest_node_time_constant():
    p = dict(PARAMETERS)
    tau_a = p["C_NA"] / (1 / p["R1"] + 1 / p["R3"] + 1 / (p["REQ2_PER_RX"] * p["RX"]))
    tau_b = p["C_NB"] / (1 / p["R3"] + 1 / p["R5"] + 1 / (p["REQ4_PER_RX"] * p["RX"]))
    dt, decimate = model.model_step(p)
    assert dt == pytest.approx(0.5 * min(tau_a, tau_b))
    assert decimate * dt == pytest.approx(model.SAMPLE_S, rel=0.5)
    slow = {**p, "C_NA": 1e-9, "C_NB": 1e-9}
    assert model.model_step(slow)[0] == model.MAX_DT


def test_curve_table_marks_codes_off_balance():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import model_records
    record = {"corner": "ff_3v6_85", "committed_code": 15, "ladder_edge_khz": 33.836, "codes": {
        "26": {"rx_unit_ohm": 69540.7, "lock_err_pct": -0.0016, "edge_khz": 33.119, "edge_vs_ladder_pct": -2.12},
        "27": {"rx_unit_ohm": 48964.7, "lock_err_pct": -29.0}}}
    lines = model_records.curve_table(record)
    assert any(line.startswith("| 26 | 69.54 | -0.002 % | 33.119 | -2.12 % |") for line in lines)
    assert any(line.startswith("| 27 | 48.96 | -29.000 % | off its balance") for line in lines)
    assert any("codes 27 (lock error beyond 1 %)" in line for line in lines)
