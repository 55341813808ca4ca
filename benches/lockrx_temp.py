"""The lock's chord factor and a k = 1 slave's tracking error at both temperature ends of the corner, for the drift
rows on the slow corner. Run by signoff as a command bench in $SIGNOFF_DIR, one corner and no mismatch a run.

Every point (temperature, code) is its own ngspice run. In one deck, an op after a ramped transient op found the
lock's dead state (IB = 0), so no op follows another here. The ac analysis takes an op of its own, so a point whose
op needed the transient op (code 31 at ss, -40 C) is run again from nodesets made from that op, where Newton
converges without it.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402
from nodeset import NodesetError, nodesets, read_dump, write  # noqa: E402

TEMPERATURES = (-40, 85)
CODES = (0, 16, 31)
TRACK_CODE = 16

# The chord factor is the masters' large-signal Rx (their twin difference over 2 I_test) against the small-signal Rx
# of a k = 1 slave fed the masters' own mean IB (xc in lockrx.inc). I_src is 1.0385 I_test, so the lock's law is
# R_lock (1.0385 I_test + I_dac) / (2 I_test).
POINT_DECK = """* lockrx_temp point: {temp} C, code {code}
.include {root}/benches/common/lockrx.inc
.include {header}
.include {netlist}
{nodesets}.control
set num_threads=1
option temp={temp}
option trtol=1
optran 1 1 1 0.2u 1m 10u
let code = {code}
.include {root}/benches/common/bits.inc
op
{dump}let lock_err_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
let rx_large = (v(xl.xp) - v(xl.xm))/(2*i(vpt))
let law = v(rrep)/1u*(1.0385*i(vpt) + i(vpd))/(2*i(vpt))
echo "lock_err_pct = $&lock_err_pct"
set opplot = $curplot
ac lin 1 100 100
let chord = {{$opplot}}.rx_large/mag(v(xc))
let track_pct = 100*(mag(v(xs))/{{$opplot}}.law - 1)
echo "chord = $&chord"
echo "track_pct = $&track_pct"
.endc
.end
"""


# The op's nodes, for the rerun's nodesets
DUMP = """set width=256
echo "iref_scale = {iref_scale}" > {name}_nodes.txt
print allv >> {name}_nodes.txt
"""
TRANSIENT_OP = "Transient op started"
FIGURES = ["lock_err_pct", "chord", "track_pct"]


def point(folder, header, netlist, temp, code):
    name = f"point_{'m' if temp < 0 else 'p'}{abs(temp)}_c{code}"
    fields = dict(root=ROOT, header=header, netlist=netlist, temp=temp, code=code)
    dump = DUMP.format(iref_scale=os.environ["SIGNOFF_IREF_SCALE"], name=name)
    values = ngspice(folder, name, POINT_DECK.format(nodesets="", dump=dump, **fields), FIGURES)
    if TRANSIENT_OP in (folder / f"{name}.log").read_text():
        try:
            sets = nodesets([read_dump(folder / f"{name}_nodes.txt")])
        except NodesetError as error:
            raise MeasError(str(error)) from None
        include = folder / f"{name}_nodeset.inc"
        write(include, sets, f"Nodesets of {name}, from {name}_nodes.txt.")
        values = ngspice(folder, f"{name}_rerun", POINT_DECK.format(nodesets=f".include {include}\n", dump="",
                                                                   **fields), FIGURES)
        if TRANSIENT_OP in (folder / f"{name}_rerun.log").read_text():
            raise MeasError(f"{name}: the op needed the transient op again from its own nodesets, so its ac "
                            f"analysis is not trusted; see {name}_rerun.log")
    if abs(values["lock_err_pct"]) > 1:
        raise MeasError(f"the lock is off its balance at {temp} C on code {code}: {values['lock_err_pct']:.3g} %")
    # A chord factor far from one means that the reference slave is not biased as the masters are
    if not 0.8 < values["chord"] < 1.25:
        raise MeasError(f"chord factor {values['chord']:.4g} at {temp} C on code {code}: the chord reference is off")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        found = {(temp, code): point(folder, header, netlist, temp, code) for temp in TEMPERATURES for code in CODES}
    except MeasError as error:
        print(f"lockrx_temp: error: {error}", file=sys.stderr)
        return 2
    cold, hot = TEMPERATURES
    drifts = {}
    for code in CODES:
        drifts[code] = 100.0 * (found[(hot, code)]["chord"] / found[(cold, code)]["chord"] - 1.0)
        print(f"chord_c{code}_cold = {found[(cold, code)]['chord']:.6g}")
        print(f"chord_c{code}_hot = {found[(hot, code)]['chord']:.6g}")
        print(f"chord_drift_c{code}_pct = {drifts[code]:.6g}")
    worst = max(drifts.values(), key=abs)
    print(f"chord_drift_pct = {worst:.6g}")
    track = found[(hot, TRACK_CODE)]["track_pct"] - found[(cold, TRACK_CODE)]["track_pct"]
    print(f"rx_track_cold_pct = {found[(cold, TRACK_CODE)]['track_pct']:.6g}")
    print(f"rx_track_hot_pct = {found[(hot, TRACK_CODE)]['track_pct']:.6g}")
    print(f"rx_track_drift_pct = {track:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
