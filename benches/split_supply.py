import argparse
import sys
from pathlib import Path

# Block of each cell that the top cell instantiates; the lock and its DAC are one block
BLOCKS = {"vcm": "vcm", "bias": "bias", "rxlock": "lock", "idac5": "lock", "fdnr2": "fdnr2", "fdnr4": "fdnr4",
          "outbuf": "outbuf"}
SUPPLY = "vdd"


class SplitError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SplitError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split(text, name):
    """The top cell as subcircuit `name`, same pins, each block's vdd pin on its own 0 V source Vsup_BLOCK.

    A device on vdd outside the blocks would leave its current unnamed, so it stops the script, as does a block
    cell that the top cell does not hold.
    """
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise SplitError(f"expected one .subckt, found {len(heads)}")
    head = lines[heads[0]].split()
    if SUPPLY not in [pin.lower() for pin in head[2:]]:
        raise SplitError(f"the top cell {head[1]} has no {SUPPLY} pin")

    body = []
    found = set()
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith(".ends"):
            body.append(line)
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        cell = nodes[-1] if words[0].lower().startswith("x") and nodes else ""
        if cell in BLOCKS:
            if nodes.count(SUPPLY) != 1:
                raise SplitError(f"{words[0]} ({cell}) has {nodes.count(SUPPLY)} {SUPPLY} pins, expected 1")
            words = [f"{SUPPLY}_{BLOCKS[cell]}" if word.lower() == SUPPLY else word for word in words]
            found.add(cell)
            body.append(" ".join(words))
        elif SUPPLY in nodes:
            raise SplitError(f"{words[0]} is on {SUPPLY} and in no block")
        else:
            body.append(line)
    if missing := sorted(set(BLOCKS) - found):
        raise SplitError(f"the top cell holds no instance of {', '.join(missing)}")

    sources = [f"Vsup_{block} {SUPPLY} {SUPPLY}_{block} 0" for block in dict.fromkeys(BLOCKS.values())]
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if not ends:
        raise SplitError("the top cell has no .ends")
    end = ends[0]
    return "\n".join([".subckt " + " ".join([name, *head[2:]]), "* SUPPLY OF EACH BLOCK", *sources,
                      *body[:end], f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Give each block of the top cell its own 0 V supply source.")
    parser.add_argument("top", help="the top cell, cells/venladder.spice")
    parser.add_argument("out", help="the netlist to write")
    parser.add_argument("--name", default="venladder_blocks", help="name of the written subcircuit")
    args = parser.parse_args(argv)
    top = Path(args.top)
    if not top.is_file():
        print(f"split_supply: error: {top}: no such file", file=sys.stderr)
        return 1
    try:
        text = split(top.read_text(), args.name)
    except SplitError as error:
        print(f"split_supply: error: {top}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* Written by benches/split_supply.py from {top}; not edited, not committed.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
