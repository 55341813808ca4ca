"""Trim search at one corner, on the circuit without mismatch: the code whose passband edge lies -0.2 to +0.2 %
about the corner-scaled ladder's, nearest to it. The edge falls as the code rises (Rx = R_lock I_dac / I_test), so
the search walks from the corner's committed code, on whose op the nodesets were made, one code at a time towards
the target until the error changes side, and keeps the nearer of the two codes. Newton converges from the nodesets
on the committed code; on another code it may not (at tt and ff even the next code fails), and then the op is a
20 ms transient with the sources ramped over 10 us, as benches/opdump.sp makes the nodesets, which settles the
bleeders and the lock, not signoff's 1 ms fallback.
Run by signoff as a command bench; writes trim.json in $SIGNOFF_DIR for benches/trim_collect.py and prints the
chosen code's figures.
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
WINDOW_PCT = (-0.2, 0.2)
TARGET_PCT = 0.0
# the transient op's step: 1 us stopped on 'timestep too small' at ff (an isolbox junction of fdnr2)
OPTRAN_STEP = {"ff": "0.5u"}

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
option trtol=1
optran 1 0 0 {optran_step} 20m 10u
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
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, code=code,
                                optran_step=OPTRAN_STEP.get(os.environ["SIGNOFF_CORNER"][:2], "1u")))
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


def search(measure, start):
    """{code: edge error} of the codes tried: from start one code at a time towards the target, until the error
    changes side or the range ends."""
    errors = {start: measure(start)}
    step = 1 if errors[start] > TARGET_PCT else -1
    code = start
    while CODES[0] <= code + step <= CODES[-1]:
        code += step
        errors[code] = measure(code)
        if (errors[code] > TARGET_PCT) != (errors[start] > TARGET_PCT):
            break
    return errors


def choose(errors):
    """The code nearest the target inside the window, else the nearest overall; (code, inside)."""
    inside = {code: error for code, error in errors.items() if WINDOW_PCT[0] <= error <= WINDOW_PCT[1]}
    pool = inside or errors
    code = min(pool, key=lambda one: abs(pool[one] - TARGET_PCT))
    return code, bool(inside)


def committed_code(iref_scale, path=ROOT / "trim" / "codes.inc"):
    """The code that trim/codes.inc gives the corner of iref_scale, the one its nodesets were made on."""
    lines = Path(path).read_text().splitlines()
    for condition, assignment in zip(lines, lines[1:]):
        if condition.startswith("if abs(corner_key - ") and abs(float(condition.split(" - ")[1].split(")")[0])
                                                                   - iref_scale) < 1e-6:
            return int(assignment.split("=")[1])
    raise MeasError(f"{path} has no code for iref_scale {iref_scale}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        errors = search(lambda code: run(folder, code), committed_code(float(os.environ["SIGNOFF_IREF_SCALE"])))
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
