"""A cell's schematic written flat, each parameter evaluated, for netgen run outside signoff.

python3 layout/flat_schematic.py SCHEMATIC.spice [MORE.spice ...] --cell NAME [--no-isolbox] -o OUT.spice

Netgen takes a subcircuit's default parameters and never the instance's, so the hierarchy is flattened here
(x1/n becomes x1_n). --no-isolbox leaves out the isolated wells' junctions, which Magic does not extract; mm_ok is a
simulation switch and is left out too. Exits 2 when the schematic cannot be read.
"""

import argparse
import sys

from isowell_check import read_subcircuits, spice_value

DROPPED = ("mm_ok",)


def flatten(subcircuits, cell, no_isolbox):
    lines = []

    def walk(name, prefix, netmap, params):
        for fields in subcircuits[name.lower()]["lines"]:
            if fields[0].startswith("."):
                continue
            nodes = [field for field in fields[1:] if "=" not in field]
            given = [field.split("=", 1) for field in fields[1:] if "=" in field]
            model = nodes[-1].lower()
            nets = [netmap.get(node, prefix + node) for node in nodes[:-1]]
            if model in subcircuits:
                child = subcircuits[model]
                inner = {key.lower(): spice_value(value, params) for key, value in child["defaults"].items()}
                inner.update({key.lower(): spice_value(value, params) for key, value in given})
                walk(model, prefix + fields[0] + "_", dict(zip(child["ports"], nets)), inner)
                continue
            if model == "isolbox" and no_isolbox:
                continue
            values = [f"{key}={spice_value(value, params):.6g}" for key, value in given if key.lower() not in DROPPED]
            lines.append(" ".join([prefix + fields[0], *nets, nodes[-1], *values]))

    top = subcircuits[cell.lower()]
    walk(cell, "", {port: port for port in top["ports"]},
         {key.lower(): spice_value(value) for key, value in top["defaults"].items()})
    return [f".subckt {cell} {' '.join(top['ports'])}", *lines, f".ends {cell}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", nargs="+")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--no-isolbox", action="store_true")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        lines = flatten(read_subcircuits(args.schematic), args.cell, args.no_isolbox)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    with open(args.output, "w") as file:
        file.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
