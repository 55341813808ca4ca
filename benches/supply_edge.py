"""The edge against the corner-scaled ladder on the corner's committed code at 3.0 and 3.6 V, and its move between
the two supplies. Run by signoff as a command bench in $SIGNOFF_DIR, one corner and no mismatch a run; each supply is
its own ngspice run of the whole filter, started from the nodesets of `make nodeset`, which hold every corner at
both supplies.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas.wrdata import MeasError  # noqa: E402
from trim import AC, committed_code, deck, edge_error, ngspice  # noqa: E402

SUPPLIES = (3.0, 3.6)

def edge_at(folder, code, supply):
    """Edge error in % against the corner-scaled ladder at one supply."""
    name = f"ac_{supply:.1f}".replace(".", "v")
    nodesets = f".include {ROOT / 'benches' / 'common' / 'nodeset.inc'}\n"
    text = deck(f"edge at {supply:.1f} V, {os.environ['SIGNOFF_CORNER']}", code, nodesets, AC,
                params=f".param vdd={supply}\n", name=name)
    ngspice(folder, name, text)
    return edge_error(folder / name)[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        code = committed_code(float(os.environ["SIGNOFF_IREF_SCALE"]))
        low, high = (edge_at(folder, code, supply) for supply in SUPPLIES)
    except MeasError as error:
        print(f"supply_edge: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"edge_err_3v0_pct = {low:.4f}")
    print(f"edge_err_3v6_pct = {high:.4f}")
    print(f"edge_move_pct = {high - low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
