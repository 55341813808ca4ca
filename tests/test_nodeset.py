import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from nodeset import NodesetError, main, nodesets, read_dump  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TT, SS, FF = (CASES / f"nodes_{corner}.txt" for corner in ("tt", "ss", "ff"))


def pick(expression, iref_scale):
    """Evaluates the nested 'iref_scale < k ? a : ...' expression as ngspice would."""
    text = expression.strip("{}")
    while "?" in text:
        condition, rest = text.split(" ? ", 1)
        chosen, text = rest.split(" : ", 1)
        if iref_scale < float(condition.split("<")[1]):
            return float(chosen)
    return float(text)


def test_each_corner_gets_its_own_value():
    sets = nodesets([read_dump(path) for path in (TT, SS, FF)])
    assert sorted(sets) == ["vcm", "xf4.x1"]  # device-internal nodes are left out
    assert pick(sets["vcm"], 0.9) == 1.35
    assert pick(sets["vcm"], 1.0) == 1.485
    assert pick(sets["vcm"], 1.1) == 1.62
    # ff's value is not ss's: a swapped order would give 1.25 here
    assert pick(sets["xf4.x1"], 1.1) == 1.75
    assert pick(sets["xf4.x1"], 0.9) == 1.25


def test_order_of_dumps_does_not_matter():
    forward = nodesets([read_dump(path) for path in (SS, TT, FF)])
    backward = nodesets([read_dump(path) for path in (FF, TT, SS)])
    assert forward == backward


def test_boundaries_lie_halfway_between_keys():
    sets = nodesets([read_dump(path) for path in (TT, SS, FF)])
    assert pick(sets["vcm"], 0.949) == 1.35
    assert pick(sets["vcm"], 0.951) == 1.485
    assert pick(sets["vcm"], 1.049) == 1.485
    assert pick(sets["vcm"], 1.051) == 1.62


def test_writes_one_line_a_node(tmp_path):
    out = tmp_path / "sets.inc"
    main(["nodeset.py", str(out), str(TT), str(SS), str(FF)])
    lines = [line for line in out.read_text().splitlines() if line.startswith(".nodeset")]
    assert lines[0] == ".nodeset v(vcm)={iref_scale < 0.95 ? 1.35 : iref_scale < 1.05 ? 1.485 : 1.62}"
    assert len(lines) == 2


@pytest.mark.parametrize("name", ["nodes_garbled.txt", "nodes_no_key.txt", "missing.txt", "../cases"])
def test_bad_dump_fails(name):
    with pytest.raises(NodesetError):
        read_dump(CASES / name)


def test_empty_dump_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(NodesetError):
        read_dump(empty)


def test_node_missing_at_one_corner_fails():
    with pytest.raises(NodesetError):
        nodesets([read_dump(path) for path in (TT, SS, CASES / "nodes_ff_short.txt")])


def test_two_dumps_of_one_corner_fail():
    with pytest.raises(NodesetError):
        nodesets([read_dump(TT), read_dump(TT)])


def test_no_dump_fails(tmp_path):
    with pytest.raises(NodesetError):
        main(["nodeset.py", str(tmp_path / "out.inc")])
