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
    # device-internal nodes are left out; a net that Magic named in the drawn fdnr4 stays
    assert sorted(sets) == ["vcm", "xdut.xf4.a_183012_210#", "xf4.x1"]
    assert pick(sets["xdut.xf4.a_183012_210#"], 1.0) == 1.1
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
    assert len(lines) == 3


def test_table_gives_its_last_row():
    # the settled state that opdump writes with wrdata: the last row, not the first (1.48, 1.49, 1.05)
    key, nodes = read_dump(CASES / "nodes_tt_table.txt")
    assert key == 1.0
    assert nodes == {"vcm": 1.485, "xf4.x1": 1.5, "xdut.xf4.a_183012_210#": 1.1}
    assert nodesets([(key, nodes)]) == nodesets([read_dump(TT)])


@pytest.mark.parametrize("name", ["nodes_garbled.txt", "nodes_no_key.txt", "missing.txt", "../cases",
                                  "nodes_nan.txt", "nodes_table_short_row.txt", "nodes_table_nan.txt",
                                  "nodes_table_no_rows.txt", "nodes_table_no_key.txt"])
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


def write_dump(path, key, nodes):
    path.write_text(f"iref_scale = {key}\n" + "".join(f"{name} = {volts}\n" for name, volts in nodes.items()))
    return path


def test_lock_loop_names_from_the_filter(tmp_path):
    nodes = {"xdut.vgl": 2.388, "xdut.xlock.xp": 1.52, "xdut.xf4.a_183012_210#": 1.1, "xdut.ns": 1.48,
             "xdut.ib1_2": 0.61, "xdut.na": 1.4856, "vcm": 1.487, "src": 1.485, "vdd": 3.3}
    out = tmp_path / "stab.inc"
    main(["nodeset.py", "--lock-loop", str(out), str(write_dump(tmp_path / "tt.txt", 1.0, nodes))])
    sets = {line[len(".nodeset v("):].split(")=")[0]: float(line.split(")=")[1].strip("{}"))
            for line in out.read_text().splitlines() if line.startswith(".nodeset")}
    assert sets == {"vgla": 2.388, "vglb": 2.388, "xlock.xp": 1.52, "xf4.a_183012_210#": 1.1, "ib1_2": 0.61,
                    "na": 1.4856, "nad": 1.4856, "vcm": 1.487, "vcms": 1.487, "vdd": 3.3}


def test_lock_loop_refuses_a_dump_without_the_lock(tmp_path):
    dump = write_dump(tmp_path / "tt.txt", 1.0, {"xdut.na": 1.4856, "vcm": 1.487})
    with pytest.raises(NodesetError):
        main(["nodeset.py", "--lock-loop", str(tmp_path / "stab.inc"), str(dump)])


def test_dumps_of_one_corner_at_two_supplies_are_told_apart_by_vdd():
    dumps = [(0.9, {"vdd": 3.0, "x": 1.0}), (1.0, {"vdd": 3.3, "x": 2.0}), (1.0, {"vdd": 3.0, "x": 3.0}),
             (1.1, {"vdd": 3.6, "x": 4.0})]
    sets = nodesets(dumps)
    # tt at 3.0 V must not take tt at 3.3 V's value (2), nor ss's at 3.0 V (1)
    assert sets["x"] == "{iref_scale < 0.95 ? 1 : iref_scale < 1.05 ? (vdd < 3.15 ? 3 : 2) : 4}"
    assert sets == nodesets(list(reversed(dumps)))


def test_two_dumps_of_one_corner_and_supply_fail():
    with pytest.raises(NodesetError):
        nodesets([(1.0, {"vdd": 3.3, "x": 2.0}), (1.0, {"vdd": 3.3, "x": 3.0})])
    with pytest.raises(NodesetError):
        nodesets([(1.0, {"vdd": 3.3, "x": 2.0}), (1.0, {"x": 3.0})])
