"""Trim search at one corner, on the circuit without mismatch: of the codes whose passband edge lies -0.2 to +0.2 %
about the corner-scaled ladder's, the one whose response lies closest to the ladder's from DC to 16 kHz (the
passband row's band and figure); with no code inside, the code nearest the ladder's edge. The edge falls as the code rises (Rx = R_lock I_dac / I_test), so
the search walks from the corner's committed code, on whose op the nodesets were made, one code at a time towards
the target until the error changes side. One code moves the edge about 0.3 %, so the window holds at most the two
codes about the change. At ss, 16 kHz lies at 1.28 times the ladder's edge, where the response's shape there, not
the edge alone, sets the deviation: code 2 (+0.13 %) read 1.67 dB and code 3 (-0.17 %) 1.25 dB. Newton converges from the nodesets
on the committed code; on another code they do not (at tt and ff even the next code fails, and a transient op
started from them ends in a wrong DC state). So every other code gets nodesets of its own first: its op is taken as
benches/opdump.sp takes the committed code's, without nodesets (the settled state at the end of a 20 ms start-up
record, benches/common/settle.inc), and Newton then converges from them in the ac deck.
Run by signoff as a command bench; writes trim.json in $SIGNOFF_DIR for benches/trim_collect.py and prints the
chosen code's figures.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from figures import PASSBAND_TOP_HZ, filter_edge, ladder_reference, record  # noqa: E402
from meas.response import deviation  # noqa: E402
from nodeset import NodesetError, nodesets, read_dump, write  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402

CODES = range(32)
WINDOW_PCT = (-0.2, 0.2)
TARGET_PCT = 0.0
# The header comes after dut.inc, whose default .params it must override: the last .param wins. The sources ramp
# from zero in a transient (vdd_start = 0, Vsrc's pwl) for the settled-state dump; op and ac read their dc values.
DECK = """* {title}
.include {root}/benches/common/dut.inc
.include {root}/benches/common/ladder.inc
.include {header}
.include {netlist}
.param vdd_start=0
{params}{nodesets}Vsrc src 0 dc {{0.45*vdd}} ac 1 pwl(0 0 10u {{0.45*vdd}})
Vlad lin 0 dc 0 ac 1
.control
set num_threads=1
let code = {code}
.include {root}/benches/common/bits.inc
{analyses}.endc
.end
"""

DUMP = """set dumpfile = nodes_{code}.txt
.include {root}/benches/common/settle.inc
"""

AC = """op
.include {root}/benches/common/lock.inc
ac lin 1 100k 100k
.include {root}/benches/common/scale.inc
ac dec 100 1 200k
wrdata {name} v(out) v(lout)
"""


def deck(title, code, nodesets, analyses, params="", **fields):
    """One deck of the whole filter on code, at the corner of signoff's environment; params holds .param lines that
    override the corner's (the supply)."""
    env = os.environ
    common = dict(root=ROOT, code=code, **fields)
    return DECK.format(title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], params=params,
                       nodesets=nodesets, analyses=analyses.format(**common), **common)


def edge_error(path):
    """(edge error in %, largest deviation from the ladder in dB over DC to 16 kHz) of one ac record."""
    f, filt, ladder = record(path)
    ladder_zeros, ladder_edge = ladder_reference(f, ladder)
    worst = deviation(f, filt, ladder, 0.0, PASSBAND_TOP_HZ)[0]
    return 100.0 * (filter_edge(f, filt, ladder_zeros) / ladder_edge - 1.0), worst


def ngspice(folder, name, text):
    """Runs one deck in folder; its log beside it. ngspice's own failure or an error line voids the run."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasError(f"ngspice exited with {done.returncode}; see {name}.log")
    if "Error" in done.stdout + done.stderr:
        raise MeasError(f"ngspice reported an error (a railed lock or one off its balance voids the code); see "
                        f"{name}.log")


def code_nodesets(folder, code, committed):
    """The nodeset include for code: the corner's own on the committed code, else one made from this code's op."""
    if code == committed:
        return ROOT / "benches" / "common" / "nodeset.inc"
    env = os.environ
    corner = env["SIGNOFF_CORNER"]
    ngspice(folder, f"dump_{code}", deck(f"settled state on code {code} at {corner}, for this code's nodesets", code,
                                         "", DUMP))
    try:
        sets = nodesets([read_dump(folder / f"nodes_{code}.txt")])
    except NodesetError as error:
        raise MeasError(str(error)) from None
    path = folder / f"nodeset_{code}.inc"
    write(path, sets, f"Nodesets of code {code}, from nodes_{code}.txt.")
    return path


def simulate(folder, code, committed):
    """The ac record of the whole filter on one code, from its own ngspice run in folder."""
    include = f".include {code_nodesets(folder, code, committed)}\n"
    ngspice(folder, f"trim_{code}", deck(f"trim search at {os.environ['SIGNOFF_CORNER']}", code, include, AC,
                                         name=f"ac_{code}"))
    return folder / f"ac_{code}"


def run(folder, code, committed):
    """(edge error in %, passband deviation in dB) of one code."""
    return edge_error(simulate(folder, code, committed))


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


def choose(errors, deviations):
    """(code, inside): of the codes inside the window the one with the least passband deviation, else the code
    nearest the target overall. errors and deviations are {code: edge error in %} and {code: dB}."""
    inside = [code for code, error in errors.items() if WINDOW_PCT[0] <= error <= WINDOW_PCT[1]]
    if inside:
        return min(inside, key=lambda one: deviations[one]), True
    return min(errors, key=lambda one: abs(errors[one] - TARGET_PCT)), False


def committed_code(iref_scale, path=ROOT / "trim" / "codes.inc"):
    """The corner's code in trim/codes.inc, keyed by iref_scale as the decks key it; its nodesets were made on it."""
    text = Path(path).read_text()
    pattern = re.compile(r"if abs\(corner_key - ([0-9.]+)\) < 1e-6\s*\n\s*let code = (\d+)")
    codes = {float(key): int(code) for key, code in pattern.findall(text)}
    for key, code in codes.items():
        if abs(key - iref_scale) < 1e-6:
            return code
    raise MeasError(f"trim/codes.inc has no code for iref_scale {iref_scale:g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        committed = committed_code(float(os.environ["SIGNOFF_IREF_SCALE"]))
        deviations = {}

        def measure(code):
            error, deviations[code] = run(folder, code, committed)
            return error

        errors = search(measure, committed)
    except MeasError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    code, inside = choose(errors, deviations)
    result = {"corner": os.environ["SIGNOFF_CORNER"], "iref_scale": float(os.environ["SIGNOFF_IREF_SCALE"]),
              "code": code, "edge_err_pct": errors[code], "pass_dev_db": deviations[code], "in_window": inside,
              "errors": errors, "deviations": deviations}
    (folder / "trim.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"code = {code}")
    print(f"edge_err_pct = {errors[code]:.4f}")
    print(f"pass_dev_db = {deviations[code]:.4f}")
    print(f"in_window = {int(inside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
