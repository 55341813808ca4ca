"""Nodesets for the benches, from the operating points that benches/opdump.sp prints at each corner.

    python3 benches/nodeset.py [--lock-loop] OUT.inc NODES.txt [NODES.txt ...]

Each NODES.txt is one corner's settled state of one deck: it starts with "iref_scale = K" (the corner's key, as in
trim/codes.inc) and then either lists "node = volts" (print allv on an op) or holds a table that wrdata writes with
wr_vecnames and wr_singlescale (a header "time node node ...", then a row a timepoint), whose last row is taken.
Nodes inside the kit's devices are left out: the models' own (n.*, such as n.x.xm1.nsg13_hv_nmos#bi), cap_cmim's
inner node 1 and rhigh's thermal node dt, which the extracted netlist's names do not reach in every deck. The nets
that Magic names in the drawn fdnr4 (a_183012_210#, w_104016_19664#) are circuit nodes and stay: without them
Newton starts those nets at zero and needs about 1000 iterations at tt. OUT.inc gets one
.nodeset line a node, for the decks that hold the same circuit as the deck that printed the dumps. A deck sees
its corner only through its parameters, so every value is chosen by iref_scale, with the boundaries halfway
between the corners' keys. A nodeset is a starting guess for Newton, nothing more; a dump that cannot be read
whole, or a node that some corner lacks, stops the script.

With --lock-loop the dumps of the whole filter (benches/opdump.sp) give the nodesets of the lock-loop top
(benches/common/lockloop.inc), which holds the same blocks under the same instance names: the blocks' nodes and the
bias lines lose the filter's xdut. prefix, the lock's gate line vgl sets both sides of the opened gate (vgla, vglb),
vcm sets the vcm cell's opened sense input (vcms), and each port sets its damping node (nad, nbd). The ladder's own
nodes and the filter bench's sources are left out. From these Newton converges in 12 iterations at tt, where the
lock-loop top's own 20 ms transient op had taken over 25 minutes.
"""

import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\S+) = (\S+)$")


class NodesetError(Exception):
    pass


def device_internal(name):
    return name.startswith("n.") or name.rsplit(".", 1)[-1] in ("1", "dt")


def read_dump(path):
    """(key, {node: volts}) of one corner's dump; a line that is neither 'name = number' nor part of a table after the
    key line, or a value that is not a finite number, is an error."""
    path = Path(path)
    if not path.is_file():
        raise NodesetError(f"{path}: no such dump")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise NodesetError(f"{path}: empty dump")
    key = None
    nodes = {}
    for number, line in enumerate(lines):
        if line.split()[0] == "time":
            if nodes or key is None:
                raise NodesetError(f"{path}: a table must follow the iref_scale line alone")
            return key, read_table(path, lines[number:])
        match = LINE.match(line)
        if not match:
            raise NodesetError(f"{path}: unparsed line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise NodesetError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise NodesetError(f"{path}: {name} is {text}")
        if name == "iref_scale":
            key = value
        elif not device_internal(name):
            nodes[name] = value
    if key is None:
        raise NodesetError(f"{path}: no iref_scale line")
    if not nodes:
        raise NodesetError(f"{path}: no nodes")
    return key, nodes


def read_table(path, lines):
    """{node: volts} from the last row of a wrdata table (header, then rows); a short row or a value that is not a
    finite number is an error."""
    names = lines[0].split()
    if len(lines) < 2:
        raise NodesetError(f"{path}: a table without rows")
    for line in lines[1:]:
        if len(line.split()) != len(names):
            raise NodesetError(f"{path}: a row of {len(line.split())} values under {len(names)} names")
    nodes = {}
    for name, text in zip(names[1:], lines[-1].split()[1:]):
        try:
            value = float(text)
        except ValueError:
            raise NodesetError(f"{path}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise NodesetError(f"{path}: {name} is {text}")
        if not device_internal(name):
            nodes[name] = value
    if not nodes:
        raise NodesetError(f"{path}: no nodes")
    return nodes


def chosen(param, values):
    """'param < k ? a : ...' over [(key, text)] sorted by key, with each boundary halfway between two keys."""
    text = values[-1][1]
    for (key, volts), (next_key, _) in reversed(list(zip(values, values[1:]))):
        text = f"{param} < {(key + next_key) / 2:.4g} ? {volts} : {text}"
    return text


def expression(values):
    """{node value chosen by iref_scale, and within one corner's key by vdd} from [(key, supply, volts)]."""
    groups = {}
    for key, supply, volts in values:
        groups.setdefault(key, []).append((supply, f"{volts:.5g}"))
    texts = []
    for key in sorted(groups):
        group = sorted(groups[key])
        texts.append((key, group[0][1] if len(group) == 1 else f"({chosen('vdd', group)})"))
    return "{" + chosen("iref_scale", texts) + "}"


def nodesets(dumps):
    """{node: expression} over the nodes that every dump holds. Dumps of one corner's key (iref_scale) at other
    supplies are told apart by their node vdd, which each of them must hold."""
    keys = {}
    for key, nodes in dumps:
        keys.setdefault(key, []).append(nodes.get("vdd"))
    for key, supplies in keys.items():
        if len(supplies) > 1 and (None in supplies or len(set(supplies)) != len(supplies)):
            raise NodesetError(f"two dumps share iref_scale {key:g} and their supply: {supplies}")
    common = set(dumps[0][1]).intersection(*(nodes for _, nodes in dumps[1:]))
    missing = set().union(*(nodes for _, nodes in dumps)) - common
    if missing:
        raise NodesetError(f"nodes absent from some dumps: {sorted(missing)[:5]}")
    return {node: expression([(key, nodes.get("vdd"), nodes[node]) for key, nodes in dumps])
            for node in sorted(common)}


LOCK_LOOP_BLOCKS = ("xf2.", "xf4.", "xbias.", "xdac.", "xlock.", "xvcm.", "xbuf.")
LOCK_LOOP_LINES = ("na", "nb", "idac", "ibma", "ibmb", "ibea", "ibt", "ibdac", "ib_vcm", "ib_out",
                   "ib1_2", "ib2_2", "ibw1_2", "ibw2_2", "ib1_4", "ib2_4", "ibw1_4", "ibw2_4")
LOCK_LOOP_TOP = ("vdd", "iref", "vcm", "out", "code0", "code1", "code2", "code3", "code4",
                 "c0s", "c1s", "c2s", "c3s", "c4s")
LOCK_LOOP_ALIASES = {"vgl": ("vgla", "vglb"), "vcm": ("vcm", "vcms"), "na": ("na", "nad"), "nb": ("nb", "nbd")}


def lock_loop_nodes(nodes):
    """The filter's {node: volts} under the lock-loop top's names."""
    out = {}
    for name, volts in nodes.items():
        if name.startswith("xdut."):
            inner = name[len("xdut."):]
            if inner.startswith(LOCK_LOOP_BLOCKS) or inner in LOCK_LOOP_LINES or inner == "vgl":
                for alias in LOCK_LOOP_ALIASES.get(inner, (inner,)):
                    out[alias] = volts
        elif name in LOCK_LOOP_TOP:
            for alias in LOCK_LOOP_ALIASES.get(name, (name,)):
                out[alias] = volts
    if "vgla" not in out or not any(node.startswith("xlock.") for node in out):
        raise NodesetError("the dump holds no lock (xdut.vgl, xdut.xlock.*): not the whole filter's")
    return out


def write(path, sets, about):
    lines = [f"* {about}", "* Written by benches/nodeset.py (make nodeset); not edited, not committed."]
    lines += [f".nodeset v({node})={value}" for node, value in sets.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    argv = list(argv)
    lock_loop = "--lock-loop" in argv
    if lock_loop:
        argv.remove("--lock-loop")
    if len(argv) < 3:
        raise NodesetError("usage: nodeset.py [--lock-loop] OUT.inc NODES.txt [NODES.txt ...]")
    out = Path(argv[1])
    dumps = [read_dump(path) for path in argv[2:]]
    if lock_loop:
        dumps = [(key, lock_loop_nodes(nodes)) for key, nodes in dumps]
    sets = nodesets(dumps)
    view = "The lock-loop top's nodesets by corner" if lock_loop else "Nodesets by corner"
    write(out, sets, f"{view}, from {', '.join(argv[2:])}.")
    print(f"nodeset: {len(sets)} nodes from {len(argv) - 2} corners into {out}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NodesetError as error:
        print(f"nodeset: {error}", file=sys.stderr)
        sys.exit(1)
