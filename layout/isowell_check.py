"""Isolated p-well boxes of a drawn cell against the isolbox instances of its schematic.

python3 layout/isowell_check.py LAYOUT.gds SCHEMATIC.spice [--ext CELL.ext] [--extracted CELL.spice [--write OUT.spice]]

Prints one `name = value` line a figure and exits 1 on a mismatch, 2 when a file cannot be read. With --write and
no mismatch, Magic's netlist is copied with an isolbox for each drawn box added, since Magic extracts none.
"""

import argparse
import re
import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

RING_UM = 1.05  # the ring that diodes.lib's isolbox assumes: aw = (w - 2.1u)(l - 2.1u)
NBULAY_OVERLAP_UM = 0.62  # nmosi.d
TOLERANCE = 0.01
TIE_REACH_UM = 2.0  # searched outside the ring for substrate ties


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_isolboxes(path):
    boxes = []
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) < 5 or fields[0][0].lower() not in "xd":
                continue
            if "isolbox" not in [field.lower() for field in fields[1:5]]:
                continue
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            boxes.append({"name": fields[0], "isosub": fields[1], "nwell": fields[2], "bn": fields[3],
                          "w": spice_value(params["w"]) * 1e6, "l": spice_value(params["l"]) * 1e6})
    return boxes


def drawn_boxes(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    um = db.CplxTrans(layout.dbu)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    nwell = region(NWELL)
    nbulay = region(NBULAY)
    iso = nbulay & nwell.holes()

    # CONNECTIVITY
    # Enough to name the nets of an isolated well's taps (p+ in the hole,
    # n+ in the ring, p+ ties outside it), with the well joining its taps
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ = l2n.make_layer(layout.layer(*ACTIV), "activ")
    psd = l2n.make_layer(layout.layer(*PSD), "psd")
    nwell_layer = l2n.make_layer(layout.layer(*NWELL), "nwell")
    nbulay_layer = l2n.make_layer(layout.layer(*NBULAY), "nbulay")
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    metal1 = l2n.make_layer(layout.layer(*METAL1), "metal1")
    text = l2n.make_text_layer(layout.layer(*METAL1_TEXT), "metal1_text")
    ptap = activ & psd
    ntap = (activ - psd) & nwell_layer
    iso_layer = nbulay_layer & nwell_layer.holes()
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    l2n.register(iso_layer, "iso")
    for a, b in ((iso_layer, ptap), (ptap, cont), (ntap, cont), (cont, metal1), (metal1, text)):
        l2n.connect(a, b)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    def tap_nets(layer, where):
        names = set()
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, layer, True)
            if not (shapes & where).is_empty():
                names.add(net.expanded_name())
        return " ".join(sorted(names)) or "?"

    reach = round(TIE_REACH_UM / layout.dbu)
    boxes = []
    for hole in iso.each():
        outer = nwell.interacting(db.Region(hole)).bbox()
        inner = hole.bbox()
        buried = nbulay.interacting(db.Region(hole)).bbox()
        boxes.append({
            "w": outer.width() * layout.dbu,
            "l": outer.height() * layout.dbu,
            "hole_area": hole.area() * layout.dbu ** 2,
            "hole_perimeter": hole.perimeter() * layout.dbu,
            "ring": [(inner.left - outer.left) * layout.dbu, (outer.right - inner.right) * layout.dbu,
                     (inner.bottom - outer.bottom) * layout.dbu, (outer.top - inner.top) * layout.dbu],
            "overlap": [(inner.left - buried.left) * layout.dbu, (buried.right - inner.right) * layout.dbu,
                        (inner.bottom - buried.bottom) * layout.dbu, (buried.top - inner.top) * layout.dbu],
            "inside": outer.contains(buried.p1) and outer.contains(buried.p2),
            "isosub": tap_nets(ptap, db.Region(hole)),
            "nwell": tap_nets(ntap, db.Region(outer) - db.Region(hole)),
            "bn": tap_nets(ptap, db.Region(outer.enlarged(reach, reach)) - db.Region(outer)),
            "where": str(um * outer),
        })
    return boxes


# Magic's ext lists for each node an area and perimeter a resist class; the
# first class of the ihp-sg13g2 tech is the p-well. Its scale line gives the
# unit in centimicrons.
def well_nodes(path):
    nodes = {}
    scale = 0.01
    with open(path) as file:
        for line in file:
            fields = line.split()
            if fields and fields[0] == "scale":
                scale = float(fields[3]) * 0.01
            if fields and fields[0] in ("node", "substrate"):
                area = int(fields[7]) * scale ** 2
                if area > 0:
                    nodes[fields[1].strip('"')] = (area, int(fields[8]) * scale)
    return nodes


def net_capacitance(path, net):
    total = 0.0
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "Cc" and net in fields[1:3]:
                total += spice_value(fields[3])
    return total * 1e15


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("--ext", help="Magic's .ext of the flattened cell")
    parser.add_argument("--extracted", help="Magic's netlist with capacitance")
    parser.add_argument("--write", help="Magic's netlist with the isolbox instances added")
    args = parser.parse_args()
    try:
        wanted = read_isolboxes(args.schematic)
        drawn = drawn_boxes(args.gds)
        nodes = well_nodes(args.ext) if args.ext else {}
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    problems = []
    found = []
    if len(wanted) != len(drawn):
        problems.append(f"{len(drawn)} isolated wells drawn, {len(wanted)} isolbox in the schematic")
    for box in drawn:
        match = [want for want in wanted
                 if abs(want["w"] - box["w"]) <= TOLERANCE * box["w"]
                 and abs(want["l"] - box["l"]) <= TOLERANCE * box["l"]]
        print(f"box_w_um = {box['w']:.3f}")
        print(f"box_l_um = {box['l']:.3f}")
        print(f"hole_area_um2 = {box['hole_area']:.3f}")
        print(f"hole_perimeter_um = {box['hole_perimeter']:.3f}")
        print(f"ring_min_um = {min(box['ring']):.3f}")
        print(f"nbulay_overlap_min_um = {min(box['overlap']):.3f}")
        print(f"nets = {box['isosub']} {box['nwell']} {box['bn']}")
        if not match:
            problems.append(f"box {box['where']}: no isolbox of w={box['w']:.3f}u l={box['l']:.3f}u")
            continue
        want = match[0]
        found.append(f"{want['name']} {box['isosub']} {box['nwell']} {box['bn']} isolbox "
                     f"w={box['w']:.3f}u l={box['l']:.3f}u")
        for terminal in ("isosub", "nwell", "bn"):
            if want[terminal] != box[terminal]:
                problems.append(f"{want['name']}: {terminal} is {want[terminal]} in the schematic, "
                                f"{box[terminal]} in the layout")
        if any(abs(width - RING_UM) > 0.005 for width in box["ring"]):
            problems.append(f"{want['name']}: ring {box['ring']} um, the model assumes {RING_UM} um")
        if min(box["overlap"]) < NBULAY_OVERLAP_UM or not box["inside"]:
            problems.append(f"{want['name']}: nBuLay under the ring {box['overlap']} um")
        model_area = (want["w"] - 2 * RING_UM) * (want["l"] - 2 * RING_UM)
        model_perimeter = 2 * (want["w"] + want["l"]) - 8 * RING_UM
        print(f"model_area_um2 = {model_area:.3f}")
        print(f"model_perimeter_um = {model_perimeter:.3f}")
        if args.ext:
            area, perimeter = nodes.get(want["isosub"], (0.0, 0.0))
            print(f"ext_well_area_um2 = {area:.3f}")
            print(f"ext_well_perimeter_um = {perimeter:.3f}")
            if abs(area - model_area) > TOLERANCE * model_area:
                problems.append(f"{want['name']}: Magic's p-well on {want['isosub']} is {area:.3f} um2, "
                                f"the model's {model_area:.3f} um2")
        if args.extracted:
            print(f"extracted_{want['isosub']}_ff = {net_capacitance(args.extracted, want['isosub']):.3f}")

    for problem in problems:
        print(f"mismatch: {problem}")
    print(f"isowell_mismatches = {len(problems)}")
    if problems:
        return 1
    if args.write and args.extracted:
        with open(args.extracted) as file:
            lines = file.read().splitlines()
        end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
        with open(args.write, "w") as file:
            file.write("\n".join(lines[:end] + found + lines[end:]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
