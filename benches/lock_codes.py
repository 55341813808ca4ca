"""The lock's balance on every code at one corner, from the operating point and from a 10 us supply ramp, on the
lock alone (benches/common/locktop.inc: bias, idac5 and rxlock with the bias cell's loads). Run by signoff as a
command bench; writes lock_codes.json in $SIGNOFF_DIR for `make lock-codes` (benches/lock_codes_record.py).
A code is off balance when its lock error is more than 1 % or the ramp's record has not settled; an op or a ramp
that gives no figures is recorded as missing. The bench exits non-zero only when ngspice cannot be run.
"""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CODES = range(32)
BALANCE_PCT = 1.0
SETTLED_MV = 5.0

DECK = """* lock balance on code {code} at {corner}
.include {root}/benches/common/locktop.inc
.include {header}
.include {netlist}
.option trtol=1
.control
set num_threads=1
let code = {code}
.include {root}/benches/common/bits.inc

* FROM THE OPERATING POINT
* Where Newton and the stepping fail (codes 26 to 31 at ss), the op is a 2 ms transient with the sources ramped
* over 10 us: signoff's unramped fallback stopped on 'timestep too small' at the isolbox of a master's well.
optran 1 1 1 0.5u 2m 10u
op
let op_err_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
let op_gate_v = v(vgl)
let op_ib_ua = 1e6*i(vpt)
echo "op_err_pct = $&op_err_pct"
echo "op_gate_v = $&op_gate_v"
echo "op_ib_ua = $&op_ib_ua"

* FROM A 10 US SUPPLY RAMP
* Every node starts at zero (uic), and so do the supply, vcm and iref; the code pins hold their levels, as in
* benches/startup.sp.
let vsup = @vdd[dc]
let vmid = 0.45*vsup
let iset = @iref[dc]
alter @vdd[pwl] = [ 0 0 10u $&vsup ]
alter @vcms[pwl] = [ 0 0 10u $&vmid ]
alter @iref[pwl] = [ 0 0 10u $&iset ]
save vgl xl.xp xl.xm xl.s1 idac
tran 0.5u {record_us}u 0 0.2u uic
let last = length(time) - 1
let ramp_err_pct = 100*((v(xl.xp)[last] - v(xl.xm)[last])/(v(xl.s1)[last] - v(idac)[last]) - 1)
let ramp_gate_v = v(vgl)[last]
meas tran gate_early find v(vgl) at={check_us}u
let ramp_drift_mv = 1e3*abs(ramp_gate_v - gate_early)
echo "ramp_err_pct = $&ramp_err_pct"
echo "ramp_gate_v = $&ramp_gate_v"
echo "ramp_drift_mv = $&ramp_drift_mv"
.endc
.end
"""

RECORD_US = 600
CHECK_US = 500


def simulate(folder, code):
    """Figures of one code from its own ngspice run in folder; the modes that gave none are listed as missing."""
    deck = folder / f"code_{code}.sp"
    deck.write_text(DECK.format(corner=os.environ["SIGNOFF_CORNER"], header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, code=code,
                                record_us=RECORD_US, check_us=CHECK_US))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"code_{code}.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise RuntimeError(f"ngspice exited with {done.returncode} on code {code}; see code_{code}.log")
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    result = {"code": code, "off": [], "missing": []}
    for mode in ("op", "ramp"):
        names = [f"{mode}_err_pct", f"{mode}_gate_v"] + (["op_ib_ua"] if mode == "op" else ["ramp_drift_mv"])
        try:
            result.update({name: float(found[name]) for name in names})
        except (KeyError, ValueError):
            result["missing"].append(mode)
            continue
        if abs(result[f"{mode}_err_pct"]) > BALANCE_PCT or result.get("ramp_drift_mv", 0.0) > SETTLED_MV:
            result["off"].append(mode)
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    jobs = int(os.environ.get("LOCK_CODES_JOBS", "1"))
    codes = [int(code) for code in os.environ.get("LOCK_CODES", "").split(",") if code] or list(CODES)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda code: simulate(folder, code), codes))
    record = {"corner": os.environ["SIGNOFF_CORNER"], "balance_pct": BALANCE_PCT, "settled_mv": SETTLED_MV,
              "record_us": RECORD_US, "check_us": CHECK_US, "codes": results}
    (folder / "lock_codes.json").write_text(json.dumps(record, indent=1) + "\n")
    failed = [one["code"] for one in results if one["missing"]]
    off = [one["code"] for one in results if one["off"]]
    worst_op = max((abs(one["op_err_pct"]) for one in results if "op_err_pct" in one), default=float("nan"))
    worst_ramp = max((abs(one["ramp_err_pct"]) for one in results if "ramp_err_pct" in one), default=float("nan"))
    print(f"codes_run = {len(results)}")
    print(f"codes_off = {len(off)}")
    print(f"codes_failed = {len(failed)}")
    print(f"worst_op_err_pct = {worst_op:.4f}")
    print(f"worst_ramp_err_pct = {worst_ramp:.4f}")
    if failed:
        print(f"lock_codes: figures missing on codes {failed} (an op or a ramp that did not converge); "
              f"see their logs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
