import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from split_supply import SplitError, main, split  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_each_block_gets_its_own_supply():
    text = split((CASES / "top_split.spice").read_text(), "top_blocks")
    lines = text.splitlines()
    assert lines[0] == ".subckt top_blocks vdd vss in out vcm"
    assert "Vsup_lock vdd vdd_lock 0" in lines
    assert "Xdac idac ibdac c4 c3 c2 c1 c0 vdd_lock vss idac5" in lines
    assert "Xlock vcm idac ibea ibt ibma ibmb vgl vdd_lock vss rxlock" in lines
    assert any(line.startswith("Xbias") and line.endswith("vdd_bias vss bias") for line in lines)
    assert "XR1 in na vss rhigh w=1u l=66.76u" in lines
    assert sum(line.startswith("Vsup_") for line in lines) == 6
    assert lines[-1] == ".ends top_blocks"


def test_the_project_top_cell_splits():
    text = split((CASES.parents[1] / "cells/venladder.spice").read_text(), "venladder_blocks")
    assert " vdd " not in " ".join(line for line in text.splitlines() if line.startswith("X"))


@pytest.mark.parametrize("case", ["top_split_no_dac.spice", "top_split_stray.spice", "empty.dat"])
def test_a_top_cell_that_cannot_be_split_fails(case):
    with pytest.raises(SplitError):
        split((CASES / case).read_text(), "top_blocks")


def test_command_line(tmp_path):
    assert main([str(CASES / "top_split.spice"), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().startswith("* Written by benches/split_supply.py")
    assert main([str(CASES / "missing.spice"), str(tmp_path / "out2.spice")]) == 1
