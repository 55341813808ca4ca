"""Trim search at one corner, on the circuit without mismatch: the code whose passband edge lies 0.6 to 1.0 % above
the corner-scaled ladder's, nearest to 0.75 %. The edge falls as the code rises (Rx = R_lock I_dac / I_test), so the
search bisects and then looks at the neighbours. Run by signoff as a command bench; writes trim.json in
$SIGNOFF_DIR for benches/trim_collect.py and prints the chosen code's figures.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from figures import filter_edge, ladder_reference, record  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402

CODES = range(32)
WINDOW_PCT = (0.6, 1.0)
TARGET_PCT = 0.8

# The header comes after dut.inc, whose default .params it must override: the last .param wins.
DECK = """* trim search at {corner}
.include {root}/benches/common/dut.inc
.include {root}/benches/common/ladder.inc
.include {header}
.include {netlist}
.include {root}/benches/common/nodeset.inc
Vsrc src 0 dc {{0.45*vdd}} ac 1
Vlad lin 0 dc 0 ac 1
.control
set num_threads=1
let code = {code}
.include {root}/benches/common/bits.inc
op
.include {root}/benches/common/lock.inc
ac lin 1 100k 100k
.include {root}/benches/common/scale.inc
ac dec 100 1 200k
wrdata ac_{code} v(out) v(lout)
.endc
.end
"""


def edge_error(path):
    f, filt, ladder = record(path)
    ladder_zeros, ladder_edge = ladder_reference(f, ladder)
    return 100.0 * (filter_edge(f, filt, ladder_zeros) / ladder_edge - 1.0)


def simulate(folder, code):
    """The ac record of the whole filter on one code, from its own ngspice run in folder."""
    deck = folder / f"trim_{code}.sp"
    deck.write_text(DECK.format(corner=os.environ["SIGNOFF_CORNER"], header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, code=code))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"trim_{code}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasError(f"ngspice exited with {done.returncode} on code {code}; see trim_{code}.log")
    if "Error" in done.stdout + done.stderr:
        raise MeasError(f"ngspice reported an error on code {code} (a railed lock or one off its balance voids the "
                        f"code); see trim_{code}.log")
    return folder / f"ac_{code}"


def run(folder, code):
    """Edge error in % of one code."""
    return edge_error(simulate(folder, code))


def search(measure):
    """{code: edge error} of the codes tried: bisection on the monotonic error, then both neighbours."""
    errors = {}
    low, high = CODES[0], CODES[-1]
    while low <= high:
        middle = (low + high) // 2
        errors[middle] = measure(middle)
        if errors[middle] > TARGET_PCT:
            low = middle + 1
        else:
            high = middle - 1
    for code in (low - 1, low, low + 1):
        if CODES[0] <= code <= CODES[-1] and code not in errors:
            errors[code] = measure(code)
    return errors


def choose(errors):
    """The code nearest the target inside the window, else the nearest overall; (code, inside)."""
    inside = {code: error for code, error in errors.items() if WINDOW_PCT[0] <= error <= WINDOW_PCT[1]}
    pool = inside or errors
    code = min(pool, key=lambda one: abs(pool[one] - TARGET_PCT))
    return code, bool(inside)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        errors = search(lambda code: run(folder, code))
    except MeasError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    code, inside = choose(errors)
    result = {"corner": os.environ["SIGNOFF_CORNER"], "iref_scale": float(os.environ["SIGNOFF_IREF_SCALE"]),
              "code": code, "edge_err_pct": errors[code], "in_window": inside, "errors": errors}
    (folder / "trim.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"code = {code}")
    print(f"edge_err_pct = {errors[code]:.4f}")
    print(f"in_window = {int(inside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
