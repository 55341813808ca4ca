"""Magic's flat netlist of a cell, with the schematic's subcircuit line.

python3 layout/magic_netlist.py MAGIC.spice SCHEMATIC.spice [MORE.spice ...] --cell NAME [--drop-shorted] -o OUT.spice

Magic reads the ports back from the GDS as every label of the top cell, in no set order. The subcircuit line is
replaced by the schematic's, so the netlist can stand in for the cell, and every port must be one of Magic's labels.
--drop-shorted leaves out each MOS whose drain, gate and source are one net (a dummy), for a match by netgen.
Exits 1 when a port is missing, 2 when a file cannot be read.
"""

import argparse
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def logical_lines(path):
    lines = []
    with open(path) as file:
        for line in file:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def schematic_ports(paths, cell):
    for path in paths:
        for line in logical_lines(path):
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
                return [field for field in fields[2:] if "=" not in field]
    raise ValueError(f"no subcircuit {cell} in {' '.join(paths)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic", nargs="+")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--drop-shorted", action="store_true")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        ports = schematic_ports(args.schematic, args.cell)
        lines = logical_lines(args.extracted)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    output = []
    dropped = 0
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            missing = [port for port in ports if port not in fields[2:]]
            if missing:
                print(f"error: the layout has no label for port {' '.join(missing)}", file=sys.stderr)
                return 1
            output.append(f".subckt {args.cell} {' '.join(ports)}")
        elif fields and fields[0].lower().startswith(".ends"):
            output.append(f".ends {args.cell}")
        elif (args.drop_shorted and len(fields) > 5 and fields[5] in MOS
              and fields[1] == fields[2] == fields[3]):
            dropped += 1
        else:
            output.append(line)
    with open(args.output, "w") as file:
        file.write("\n".join(output) + "\n")
    if args.drop_shorted:
        print(f"shorted_dummies_dropped = {dropped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
