"""Writes trim/codes.inc from the trim.json records of `make trim` (benches/trim.py), one folder a corner."""

import json
import sys
from pathlib import Path

from trim import WINDOW_PCT


def main(folders):
    records = []
    for folder in folders:
        found = sorted(Path(folder).rglob("trim.json"))
        if len(found) != 1:
            sys.exit(f"trim_collect: {folder} holds {len(found)} trim.json records, not 1")
        records.append(json.loads(found[0].read_text()))
    keys = [record["iref_scale"] for record in records]
    if len(set(keys)) != len(keys):
        sys.exit("trim_collect: two corners share an iref_scale, so the decks could not tell them apart")
    lines = ["* Trim codes, one a corner, keyed by the corner's iref_scale (a deck sees its corner only through the",
             "* parameters it is given). Written by `make trim` (benches/trim.py, benches/trim_collect.py); not edited.",
             f"* corner  iref_scale  code  edge_err_pct  pass_dev_db  in the {WINDOW_PCT[0]:+g}..{WINDOW_PCT[1]:+g} % "
             "window"]
    for record in records:
        lines.append(f"* {record['corner']}  {record['iref_scale']:g}  {record['code']}  {record['edge_err_pct']:.3f}"
                     f"  {record['pass_dev_db']:.3f}  {'yes' if record['in_window'] else 'no'}")
    for record in records:
        lines += [f"if abs(corner_key - {record['iref_scale']:g}) < 1e-6", f"  let code = {record['code']}", "end"]
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
