"""Isolated p-well boxes of a drawn cell against the isolbox instances of its schematic.

python3 layout/isowell_check.py LAYOUT.gds SCHEMATIC.spice [MORE.spice ...] [--cell NAME] [--ext CELL.ext]
    [--extracted CELL.spice [--write OUT.spice]]

The schematic is flattened from the cell down (x1/n becomes x1_n), and the layout's nets are named by the top
cell's labels up to Metal5. Prints one `name = value` line a figure and exits 1 on a mismatch, 2 when a file cannot
be read. With --write and no mismatch, Magic's netlist is copied with an isolbox for each drawn box added, since
Magic extracts none.
"""

import argparse
import math
import re
import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL_STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]  # Metal1 to Metal5, vias between
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]

RING_UM = 1.05  # the ring that diodes.lib's isolbox assumes: aw = (w - 2.1u)(l - 2.1u)
NBULAY_OVERLAP_UM = 0.62  # nmosi.d
TOLERANCE = 0.01
TIE_REACH_UM = 2.0  # searched outside the ring for substrate ties


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumk])?(?![\w.])", re.IGNORECASE)
FUNCTIONS = {"max": max, "min": min, "ceil": math.ceil, "floor": math.floor, "sqrt": math.sqrt, "abs": abs}


def spice_value(text, params=None):
    """A SPICE number or a braced expression in the given parameters."""
    text = text.strip().strip("{}'")

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        return repr(value * SCALE.get((match.group(3) or "").lower(), 1.0))

    expression = NUMBER.sub(number, text)
    try:
        return float(eval(expression, {"__builtins__": {}}, {**FUNCTIONS, **(params or {})}))
    except Exception as error:
        raise ValueError(f"cannot evaluate {text}: {error}") from None


def read_subcircuits(paths):
    """Each .subckt's ports, default parameters and element lines, continuation lines joined."""
    subcircuits = {}
    current = None
    for path in paths:
        with open(path) as file:
            lines = []
            for line in file:
                line = line.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                defaults = dict(field.split("=", 1) for field in fields[2:] if "=" in field)
                current = {"ports": ports, "defaults": defaults, "lines": []}
                subcircuits[fields[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(fields)
    return subcircuits


def read_isolboxes(paths, cell=None):
    """The isolbox instances of the cell, flattened, with w and l in um."""
    subcircuits = read_subcircuits(paths)
    if cell is None:
        if len(subcircuits) != 1:
            raise ValueError("name the cell: the schematic holds several subcircuits")
        cell = next(iter(subcircuits))
    boxes = []

    def walk(name, prefix, netmap, params):
        subcircuit = subcircuits[name.lower()]
        for fields in subcircuit["lines"]:
            if fields[0][0].lower() not in "xd":
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            given = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            model = nodes[-1].lower()

            def net(node):
                return netmap.get(node, prefix + node)

            if model == "isolbox":
                values = {key.lower(): spice_value(value, params) for key, value in given.items()}
                boxes.append({"name": prefix + fields[0], "isosub": net(nodes[0]), "nwell": net(nodes[1]),
                              "bn": net(nodes[2]), "w": values["w"] * 1e6, "l": values["l"] * 1e6})
            elif model in subcircuits:
                child = subcircuits[model]
                inner = {key.lower(): spice_value(value, params) for key, value in child["defaults"].items()}
                inner.update({key.lower(): spice_value(value, params) for key, value in given.items()})
                walk(model, prefix + fields[0] + "_",
                     {port: net(node) for port, node in zip(child["ports"], nodes[:-1])}, inner)

    top = subcircuits[cell.lower()]
    walk(cell, "", {port: port for port in top["ports"]},
         {key.lower(): spice_value(value) for key, value in top["defaults"].items()})
    return boxes


def drawn_boxes(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    um = db.CplxTrans(layout.dbu)

    # Only the top cell's labels name nets: the generated devices carry their own (D, G, S). They are kept on spare
    # layers, and the cell is flattened so that every net is the top cell's.
    spares = []
    for index, (layer, purpose) in enumerate(TEXTS):
        spares.append(layout.insert_layer(db.LayerInfo(1000 + index, 0)))
        top.shapes(spares[-1]).insert(top.shapes(layout.layer(layer, purpose)))
    top.flatten(True)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    nwell = region(NWELL)
    nbulay = region(NBULAY)
    iso = nbulay & nwell.holes()

    # CONNECTIVITY
    # Enough to name the nets of an isolated well's taps (p+ in the hole,
    # n+ in the ring, p+ ties outside it), with the well joining its taps
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # Gates split the diffusion, so that a transistor's source and drain stay apart
    activ = l2n.make_layer(layout.layer(*ACTIV), "activ") - l2n.make_layer(layout.layer(*GATPOLY), "gatpoly")
    psd = l2n.make_layer(layout.layer(*PSD), "psd")
    nwell_layer = l2n.make_layer(layout.layer(*NWELL), "nwell")
    nbulay_layer = l2n.make_layer(layout.layer(*NBULAY), "nbulay")
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    stack = [l2n.make_layer(layout.layer(*layer), f"stack{index}") for index, layer in enumerate(METAL_STACK)]
    ptap = activ & psd
    ntap = (activ - psd) & nwell_layer
    iso_layer = nbulay_layer & nwell_layer.holes()
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")
    l2n.register(iso_layer, "iso")
    for a, b in ((iso_layer, ptap), (ptap, cont), (ntap, cont), (cont, stack[0])):
        l2n.connect(a, b)
    for layer in (iso_layer, ptap, ntap, cont, *stack):
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)

    for index, spare in enumerate(spares):
        text_layer = l2n.make_text_layer(spare, f"text{index}")
        l2n.connect(stack[METAL_STACK.index((TEXTS[index][0], 0))], text_layer)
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
    parser.add_argument("schematic", nargs="+", help="the cell's schematic files")
    parser.add_argument("--cell", help="the schematic's subcircuit, if it holds several")
    parser.add_argument("--ext", help="Magic's .ext of the flattened cell")
    parser.add_argument("--extracted", help="Magic's netlist with capacitance")
    parser.add_argument("--write", help="Magic's netlist with the isolbox instances added")
    args = parser.parse_args()
    try:
        wanted = read_isolboxes(args.schematic, args.cell)
        drawn = drawn_boxes(args.gds)
        nodes = well_nodes(args.ext) if args.ext else {}
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    problems = []
    found = []
    model_areas = {}
    if len(wanted) != len(drawn):
        problems.append(f"{len(drawn)} isolated wells drawn, {len(wanted)} isolbox in the schematic")
    unused = list(wanted)
    for box in sorted(drawn, key=lambda box: box["where"]):
        match = [want for want in unused
                 if want["isosub"] == box["isosub"]
                 and abs(want["w"] - box["w"]) <= TOLERANCE * box["w"]
                 and abs(want["l"] - box["l"]) <= TOLERANCE * box["l"]]
        if not match:
            same_net = [f"{want['name']} w={want['w']:.3f}u l={want['l']:.3f}u" for want in unused
                        if want["isosub"] == box["isosub"]]
            problems.append(f"box {box['where']} on {box['isosub']}: no isolbox of w={box['w']:.3f}u "
                            f"l={box['l']:.3f}u (schematic on that net: {', '.join(same_net) or 'none'})")
            continue
        want = match[0]
        unused.remove(want)
        name = want["name"]
        print(f"{name}_box_w_um = {box['w']:.3f}")
        print(f"{name}_box_l_um = {box['l']:.3f}")
        print(f"{name}_hole_area_um2 = {box['hole_area']:.3f}")
        print(f"{name}_ring_min_um = {min(box['ring']):.3f}")
        print(f"{name}_nbulay_overlap_min_um = {min(box['overlap']):.3f}")
        print(f"{name}_nets = {box['isosub']} {box['nwell']} {box['bn']}")
        found.append(f"{name} {box['isosub']} {box['nwell']} {box['bn']} isolbox "
                     f"w={box['w']:.3f}u l={box['l']:.3f}u")
        for terminal in ("nwell", "bn"):
            if want[terminal] != box[terminal]:
                problems.append(f"{name}: {terminal} is {want[terminal]} in the schematic, "
                                f"{box[terminal]} in the layout")
        if any(abs(width - RING_UM) > 0.005 for width in box["ring"]):
            problems.append(f"{name}: ring {box['ring']} um, the model assumes {RING_UM} um")
        if min(box["overlap"]) < NBULAY_OVERLAP_UM or not box["inside"]:
            problems.append(f"{name}: nBuLay under the ring {box['overlap']} um")
        model_area = (want["w"] - 2 * RING_UM) * (want["l"] - 2 * RING_UM)
        print(f"{name}_model_area_um2 = {model_area:.3f}")
        model_areas[box["isosub"]] = model_areas.get(box["isosub"], 0.0) + model_area
    for want in unused:
        problems.append(f"{want['name']} (w={want['w']:.3f}u l={want['l']:.3f}u on {want['isosub']}) is not drawn")

    # A net with two wells has one node in Magic's ext, holding both
    for net, model_area in sorted(model_areas.items()):
        if args.ext:
            area, perimeter = nodes.get(net, (0.0, 0.0))
            print(f"ext_well_area_{net}_um2 = {area:.3f}")
            if abs(area - model_area) > TOLERANCE * model_area:
                problems.append(f"Magic's p-well on {net} is {area:.3f} um2, the model's {model_area:.3f} um2")
        if args.extracted:
            print(f"extracted_{net}_ff = {net_capacitance(args.extracted, net):.3f}")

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
