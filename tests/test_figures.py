import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402

PROTOTYPE = {"L1": 1.977, "L2": 0.188, "L3": 2.492, "L4": 0.520, "L5": 1.719, "C2": 0.977, "C4": 0.794}


def ladder(f, edge_hz):
    """The prototype ladder between 1 Ohm terminations, by its chain matrix, scaled to edge_hz."""
    s = 2j * np.pi * f / (2 * np.pi * edge_hz)
    p = PROTOTYPE

    def series(z):
        return np.array([[np.ones_like(z), z], [np.zeros_like(z), np.ones_like(z)]])

    def shunt(y):
        return np.array([[np.ones_like(y), np.zeros_like(y)], [y, np.ones_like(y)]])

    chain = [series(np.ones_like(s)), series(s * p["L1"]), shunt(1 / (s * p["L2"] + 1 / (s * p["C2"]))),
             series(s * p["L3"]), shunt(1 / (s * p["L4"] + 1 / (s * p["C4"]))), series(s * p["L5"])]
    total = chain[0]
    for stage in chain[1:]:
        total = np.einsum("ijk,jlk->ilk", total, stage)
    a, b = total[0]
    return 1 / (a + b)


def write_ac(path, f, *vectors):
    columns = []
    for vector in vectors:
        columns += [f, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def test_passband_is_judged_to_16_khz_on_a_scaled_ladder(tmp_path):
    f = np.logspace(0, np.log10(200e3), 531)
    reference = ladder(f, 12.5e3)
    deviation_db = np.where((f > 14.5e3) & (f < 16e3), 0.8, 0.2)
    write_ac(tmp_path / "ac.dat", f, reference * 10 ** (deviation_db / 20), reference)
    found = dict(figures.ac(tmp_path))
    assert found["pass_dev_db"] == pytest.approx(0.8, abs=1e-6)
    assert found["pass_dev_signed_db"] == pytest.approx(0.8, abs=1e-6)
    assert found["pass_dev_scaled_db"] == pytest.approx(0.2, abs=1e-6)
    assert found["pass_dev_scaled_band_khz"] == pytest.approx(16 * found["ladder_edge_khz"] / 20, rel=1e-9)


def write_step(path, t, out, lad, src):
    np.savetxt(path, np.column_stack([t, out, t, lad, t, src]))


def step_record(tmp_path, bump):
    t = np.linspace(0, 8.2e-3, 8201)
    after = np.clip(t - 6e-3, 0, None)
    src = np.where(t > 6e-3, 0.1, 0.0)
    lad = 0.05 * (1 - np.exp(-after / 50e-6))
    out = lad + bump * np.exp(-((t - 6.3e-3) / 20e-6) ** 2)
    write_step(tmp_path / "step.dat", t, out, lad, src)


def test_step_error_is_a_share_of_the_ladders_output_step(tmp_path):
    step_record(tmp_path, -0.002)
    found = dict(figures.step(tmp_path))
    assert found["ladder_step_mv"] == pytest.approx(50.0, rel=1e-6)
    assert found["err_pct"] == pytest.approx(4.0, rel=1e-3)
    assert found["err_signed_pct"] == pytest.approx(-4.0, rel=1e-3)
    assert found["err_at_ms"] == pytest.approx(0.3, abs=2e-3)


def test_a_ladder_without_a_step_fails(tmp_path):
    t = np.linspace(0, 8.2e-3, 8201)
    flat = np.zeros_like(t)
    write_step(tmp_path / "step.dat", t, flat, flat, np.where(t > 6e-3, 0.1, 0.0))
    with pytest.raises(MeasError, match="ladder"):
        figures.step(tmp_path)


def test_a_missing_step_record_fails(tmp_path):
    with pytest.raises(MeasError):
        figures.step(tmp_path)
