import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from records import RecordError, match_rows, read_rows, read_table  # noqa: E402
from verdict import judge, main  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "rows.toml"


def matched(table):
    return match_rows(read_table(CASES / table), read_rows(CONFIG, ROOT))


def test_a_row_set_for_another_corner_does_not_fail():
    lines, failed = judge(matched("sim_ss_table.md"), "ss_3v0_m40", exit_status=1)
    assert not failed
    assert any("edge_typ missed at ss_3v0_m40" in line and "tt_3v3_27 only" in line for line in lines)


def test_the_same_miss_fails_at_its_own_corner():
    _, failed = judge(matched("sim_ss_table.md"), "tt_3v3_27", exit_status=1)
    assert failed


def test_a_missed_row_that_applies_fails():
    lines, failed = judge(matched("sim_ss_missed_table.md"), "ss_3v0_m40", exit_status=1)
    assert failed
    assert any("edge_vs_ladder MISSED" in line for line in lines)


def test_rows_at_their_own_corners_all_apply():
    _, failed = judge(matched("sim_ss_table.md"), None, exit_status=1)
    assert failed


def test_no_value_fails_even_where_the_row_does_not_apply():
    _, failed = judge(matched("sim_ss_no_value_table.md"), "ss_3v0_m40", exit_status=1)
    assert failed


@pytest.mark.parametrize("status", [2, -9])
def test_a_crash_fails(status):
    _, failed = judge(matched("sim_ss_table.md"), "ss_3v0_m40", exit_status=status)
    assert failed


def test_an_unexplained_exit_fails():
    every_row_met = [(row, entry) for row, entry in matched("sim_ss_table.md") if entry["Verdict"] == "met"]
    assert not judge(every_row_met, "ss_3v0_m40", exit_status=0)[1]
    assert judge(every_row_met, "ss_3v0_m40", exit_status=1)[1]


def test_an_empty_table_fails():
    assert judge([], "ss_3v0_m40", exit_status=0)[1]


@pytest.mark.parametrize("table", ["missing.md", "table_garbled.md", "table_unknown_row.md", "empty.dat"])
def test_unreadable_tables_fail(table):
    with pytest.raises(RecordError):
        matched(table)
    assert main([str(CASES / table), "--config", str(CONFIG), "--corner", "ss_3v0_m40", "--exit-status", "0"]) == 1


def test_command_line(capsys):
    assert main([str(CASES / "sim_ss_table.md"), "--config", str(CONFIG), "--corner", "ss_3v0_m40",
                 "--exit-status", "1"]) == 0
    assert main([str(CASES / "sim_ss_table.md"), "--config", str(CONFIG), "--corner", "tt_3v3_27",
                 "--exit-status", "1"]) == 1
