"""Wiring capacitance of chosen nets: Magic's C-only extraction of the metal stack alone.

python3 layout/wire_cap.py strip LAYOUT.gds OUT.gds
python3 layout/wire_cap.py sum EXTRACTED.spice NET [NET ...]

strip keeps Metal2 to Metal5, the vias between them and the top cell's labels, flattened. The devices with their
contact columns and guard rings on Metal1, the wells and their taps, rhigh and the MIM are gone, so every capacitor
Magic then extracts belongs to the straps, tracks and spines. sum prints one `wire_NET_ff = value` line a net: every
capacitor on the net, to the substrate and to other nets' wiring.
"""

import sys

import klayout.db as db

KEEP = [(10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]  # Metal2 to Metal5, vias
TEXTS = [(10, 25), (30, 25), (50, 25), (67, 25)]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def strip(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # Only the top cell's labels name nets; the generated devices' own (D, G, S) would join unrelated pins
    labels = {}
    for key in TEXTS:
        index = layout.layer(*key)
        labels[key] = db.Shapes()
        labels[key].insert(top.shapes(index))
    top.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key in TEXTS:
            top.shapes(index).clear()
            top.shapes(index).insert(labels[key])
        elif key not in KEEP:
            top.shapes(index).clear()
    top.name = target.rsplit("/", 1)[-1].rsplit(".", 1)[0]
    layout.write(target)


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def total(path, nets):
    sums = dict.fromkeys(nets, 0.0)
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) < 4 or fields[0][0] not in "Cc":
                continue
            for net in nets:
                if net in fields[1:3]:
                    sums[net] += value(fields[3])
    for net in nets:
        print(f"wire_{net}_ff = {sums[net] * 1e15:.2f}")


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "strip":
        strip(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "sum":
        total(sys.argv[2], sys.argv[3:])
    else:
        sys.exit(__doc__)
