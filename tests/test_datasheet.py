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



def test_view_of_each_kind_of_row():
    from records import Row
    assert datasheet.view_of(Row("model_edge", "model.edge_err_pct")).startswith("model")
    assert datasheet.view_of(Row("passband_dev", "ac.pass_dev_db")) == "schematic, fdnr4 extracted"
    assert datasheet.view_of(Row("fdnr4_loop_lag", "fdnr_mismatch.fdnr4_loop_lag_ns")) == "schematic, fdnr4 extracted"
    assert datasheet.view_of(Row("fdnr2_loop_lag", "fdnr_mismatch.fdnr2_loop_lag_ns")) == "schematic"
    assert datasheet.view_of(Row("lock_tracking", "lockrx.rx_track_err_pct")) == "schematic"


def test_status_loses_signoffs_view_words():
    from records import Row
    entry = {"Status": "met on the schematic"}
    assert datasheet.status_cell(Row("x", "ac.edge_khz"), entry, set()) == "met"
    assert datasheet.status_cell(Row("x", "ac.edge_khz"), {"Status": "missed on the schematic"},
                                 {"venladder:spec:x"}) == "missed, pending"
