import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from records import (RecordError, Row, Value, figure, noise_contributors, point_folder, read_codes,  # noqa: E402
                     read_corners, read_figures, read_pending, read_rows, read_table, read_values, worst_by_corner,
                     yield_deviations)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_rows_come_from_the_configuration_and_its_include():
    rows = {row.name: row for row in read_rows(CASES / "rows.toml", ROOT)}
    assert list(rows) == ["trim_window", "edge_drift", "edge_typ", "edge_vs_ladder", "yield_cold_hot", "offset"]
    assert rows["edge_typ"].corners == ["tt_3v3_27"]
    assert rows["edge_typ"].applies_at("tt_3v3_27") and not rows["edge_typ"].applies_at("ss_3v0_m40")
    assert rows["edge_vs_ladder"].applies_at("ss_3v0_m40")
    assert rows["offset"].stretch and rows["offset"].statistic == "3sigma"
    assert read_corners(CASES / "rows.toml", ROOT) == ["tt_3v3_27", "ss_3v0_m40"]


def test_table_statuses():
    entries = read_table(CASES / "sim_ss_table.md")
    assert [entry["Verdict"] for entry in entries] == ["missed", "met", "met"]
    assert entries[0]["Worst"] == "12.572" and entries[0]["Where"] == "ss_3v0_m40"


def test_margin_and_limit_words():
    row = Row("edge", "ac.edge_khz", minimum=19.4, maximum=20.6, unit="kHz")
    assert row.margin(20.13) == pytest.approx(0.47)
    assert row.margin(12.57) == pytest.approx(-6.83)
    assert row.limit_text() == "19.4 to 20.6 kHz"
    assert Row("d", "a.b", minimum=-3, maximum=3, unit="%").limit_text() == "+-3 %"


def test_values_known_answer():
    values = read_values(CASES / "values.csv")
    assert len(values) == 7
    assert values[3].corner == "ss_3v0_m40"
    assert values[5].corner == "tt_3v3_27"
    assert values[3].value == 0.93


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(order):
    rows = {row.name: row for row in read_rows(CASES / "rows.toml", ROOT)}
    values = read_values(CASES / "values.csv")[::order]
    cold_hot = worst_by_corner(values, rows["yield_cold_hot"])
    assert list(cold_hot) == ["ss_3v0_m40"]
    assert cold_hot["ss_3v0_m40"].value == 0.81
    assert worst_by_corner(values, rows["offset"])["tt_3v3_27"].value == 212.4
    both = [Value("edge_vs_ladder", "tt_3v3_27", 1.2, "%", ""), Value("edge_vs_ladder", "tt_3v3_27", -2.5, "%", "")]
    assert worst_by_corner(both[::order], rows["edge_vs_ladder"])["tt_3v3_27"].value == -2.5


@pytest.mark.parametrize("case", ["missing.csv", "values_garbled.csv", "garbled.dat", "empty.dat"])
def test_bad_values_fail(case):
    with pytest.raises(RecordError):
        read_values(CASES / case)


def test_figures_of_a_log():
    printed = read_figures(CASES / "blocks/spec/blocks/tt_3v3_27/run.log")
    assert figure(printed, "idd_bias_ua", "log") == 30.5
    assert figure(printed, "code", "log") == 10
    with pytest.raises(RecordError):
        figure(printed, "idd_dac_ua", "log")
    with pytest.raises(RecordError):
        figure({"x": [1.0, 2.0]}, "x", "log")
    with pytest.raises(RecordError):
        read_figures(CASES / "missing.log")


def test_point_folder_is_signoffs():
    assert point_folder("ss_3v0_m40 temp=-40 vdd=3.0 sample 4") == "ss_3v0_m40_temp_-40_vdd_3.0_sample_4"
    assert point_folder("tt_3v3_27 vdd=3.0") == "tt_3v3_27_vdd_3.0"


def test_yield_samples_known_answer():
    found = yield_deviations(CASES / "yield", 3)
    assert list(found) == [-40.0, 85.0]
    assert found[-40.0] == [(0.62, True), (1.31, False), (0.88, True)]
    assert sum(inside for _, inside in found[85.0]) == 1


@pytest.mark.parametrize("case, samples", [("yield_short", 3), ("yield_garbled", 3), ("yield", 4), ("missing", 3)])
def test_yield_samples_missing_or_garbled_fail(case, samples):
    with pytest.raises(RecordError):
        yield_deviations(CASES / case, samples)


def test_noise_contributors_known_answer():
    ranked = noise_contributors(CASES / "noise_post.log")
    assert ranked[0] == ("xdut.xf2.xcell1.xmpia", 267.779)
    assert ranked[4] == ("xdut.xf4.x171", 197.603)


@pytest.mark.parametrize("case", ["noise_post_disagree.log", "noise_post_short.log", "missing.log"])
def test_noise_contributors_that_disagree_or_lack_fail(case):
    with pytest.raises(RecordError):
        noise_contributors(CASES / case)


def test_pending_known_answer():
    assert read_pending(CASES / "pending.txt") == [
        ("venladder:spec:edge_drift", "-2.31 % between -40 and 85 C"),
        ("port_servo", "a DC servo on the FDNR ports is not built"),
    ]


@pytest.mark.parametrize("case", ["pending_garbled.txt", "missing.txt"])
def test_bad_pending_fails(case):
    with pytest.raises(RecordError):
        read_pending(CASES / case)


def test_codes_known_answer():
    codes = read_codes(CASES / "codes.inc")
    assert {corner: code.code for corner, code in codes.items()} == {"tt_3v3_27": 10, "ss_3v0_m40": 3, "ff_3v6_85": 15}
    assert codes["ss_3v0_m40"].iref_scale == 0.9 and codes["ss_3v0_m40"].edge_err_pct == 0.739


def test_codes_with_the_search_deviation():
    codes = read_codes(CASES / "codes_deviation.inc")
    assert {corner: code.code for corner, code in codes.items()} == {"tt_3v3_27": 11, "ss_3v0_m40": 3, "ff_3v6_85": 17}
    assert codes["ss_3v0_m40"].edge_err_pct == -0.172 and codes["ss_3v0_m40"].pass_dev_db == 1.253
    assert codes["tt_3v3_27"].inside and read_codes(CASES / "codes.inc")["tt_3v3_27"].pass_dev_db is None


@pytest.mark.parametrize("case", ["codes_disagree.inc", "empty.dat", "missing.inc"])
def test_bad_codes_fail(case):
    with pytest.raises(RecordError):
        read_codes(CASES / case)
