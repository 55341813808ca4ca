import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import datasheet  # noqa: E402
from records import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_block_currents_known_answer():
    found = datasheet.block_figures(CASES / "blocks", ["tt_3v3_27"])["tt_3v3_27"]
    assert found["idd_fdnr4_ua"] == pytest.approx(20.0)
    assert found["idd_outbuf_ua"] == pytest.approx(43.0)
    assert found["idd_total_ua"] == pytest.approx(125.75)
    assert found["vcm_zout_kohm"] == pytest.approx(13.2)


def test_blocks_that_do_not_add_up_to_the_total_fail():
    with pytest.raises(datasheet.DatasheetError, match="add up"):
        datasheet.block_figures(CASES / "blocks_apart", ["tt_3v3_27"])


def test_a_corner_without_its_run_fails():
    with pytest.raises(RecordError):
        datasheet.block_figures(CASES / "blocks", ["tt_3v3_27", "ss_3v0_m40"])
