"""Model bench: block benches at the corner give model/venladder.sv its parameters, Icarus runs the model's step
response, and the whole filter's ac on the committed code gives the transistors' edge. Run by signoff as a command
bench in $SIGNOFF_DIR, one corner and no mismatch a run.

python3 benches/model.py                   the committed code: model and transistor edges (bench model)
python3 benches/model.py --curve 3,16,28   the model's edge for all 32 codes, three of them checked against the
                                           transistors, and the responses at codes 0 and 31 (bench model_curve)
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from figures import filter_edge, ladder_reference, record  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402
import trim  # noqa: E402
from trim import committed_code  # noqa: E402

MODEL = ROOT / "model" / "venladder.sv"
TESTBENCH = ROOT / "model" / "venladder_tb.sv"
CODES = range(32)

# Model record: the slowest poles (bleeders into Cs and CL) settle to 1e-4 of a step within 5 ms. The time step is
# half the shortest node time constant at na or nb (model_step), and the record is sampled near 2 MHz, far above
# the 200 kHz that the response reaches.
RECORD_S = 8e-3
SAMPLE_S = 0.5e-6
MAX_DT = 20e-9
STEP_V = 10e-3
EDGE_HZ = 20e3

# Groups of the top cell's passives: instance prefix and the two nodes the group joins (vss is ground)
PASSIVES = {
    "cs": ("XCs", "in", "ns"),
    "rbs": ("XRbs", "in", "ns"),
    "r1": ("XR1", "ns", "na"),
    "r3": ("XR3", "na", "nb"),
    "r5": ("XR5", "nb", "n5"),
    "cl": ("XCL", "n5", "vss"),
    "rbl": ("XRbL", "n5", "vcm"),
}
RESISTORS = ("rbs", "r1", "r3", "r5", "rbl")

LOCK_DECK = """* model block: the lock and a k = 1 slave at code {code}
.include {root}/benches/common/lockrx.inc
.include {header}
.include {netlist}
.control
set num_threads=1
let code = {code}
.include {root}/benches/common/bits.inc
op
let lock_gate_v = v(vgl)
let lock_err_pct = 100*((v(xl.xp) - v(xl.xm))/(v(xl.s1) - v(idac)) - 1)
echo "lock_gate_v = $&lock_gate_v"
echo "lock_err_pct = $&lock_err_pct"
ac lin 1 100 100
let rx_unit_ohm = mag(v(xs))
echo "rx_unit_ohm = $&rx_unit_ohm"
.endc
.end
"""

FDNR_DECK = """* model block: both FDNR arms on the emulated lock
.include {header}
.include {netlist}
.include {root}/benches/cells/fdnr_circuit.inc
.control
set num_threads=1
option method=gear reltol=1e-4
set pass = 0
.include {root}/benches/cells/fdnr_zin.inc
ac lin 1 1k 1k
let master_rx_ohm = mag(v(xm))
echo "master_rx_ohm = $&master_rx_ohm"
.endc
.end
"""

OUTBUF_DECK = """* model block: output follower and vcm
.include {header}
.include {netlist}
Vdd vdd 0 dc {{vdd}}
Iib vdd ib dc {{4u*iref_scale}}
Vin in 0 dc {{0.45*vdd}} ac 1
Xbuf in out ib vdd 0 outbuf
Cadc out 0 2.1p
Iibv vdd ibv dc {{1u*iref_scale}}
Xvcm vcm vcm ibv vdd 0 vcm
RbL vcm nport 21.24meg
Vport nport 0 dc {{0.45*vdd}}
.control
set num_threads=1
op
let out_shift_v = v(out) - v(in)
let vcm_v = v(vcm)
let vin_dc_v = v(in)
echo "out_shift_v = $&out_shift_v"
echo "vcm_v = $&vcm_v"
echo "vin_dc_v = $&vin_dc_v"
ac lin 1 2k 2k
let out_gain = real(v(out))
echo "out_gain = $&out_gain"
.endc
.end
"""

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """The last 'name = number' line of each name in an ngspice log; a missing or non-finite one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasError(f"no '{name} = ...' line")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasError(f"'{name} = {found[name]}' is not a number") from None
        if not math.isfinite(value):
            raise MeasError(f"{name} is {found[name]}")
        values[name] = value
    return values


def subcircuits(text, names):
    """The .subckt blocks of a netlist whose names are in names, each whole; a name that is missing fails."""
    kept, found, keep = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            keep = words[1].lower() in names
            if keep:
                found.add(words[1].lower())
        if keep:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            keep = False
    if missing := sorted(set(names) - found):
        raise MeasError(f"the netlist holds no subcircuit {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def ngspice(folder, name, deck, names):
    """Runs one block deck and returns its figures; an ngspice error or a missing figure fails."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasError(f"ngspice exited with {done.returncode} on {name}; see {name}.log")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise MeasError(f"ngspice reported an error on {name}; see {name}.log")
    try:
        return figures(log, names)
    except MeasError as error:
        raise MeasError(f"{name}: {error}; see {name}.log") from None


def top_passives(netlist=ROOT / "cells" / "venladder.spice"):
    """Instance lines of the top cell's passives, by group, and its wire loads by node. The top cell is not a
    listed cell of the bench: the decks include it, as benches/common/dut.inc does."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "venladder"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields:
            lines.append(fields)
    if not lines:
        raise MeasError(f"no venladder subcircuit in {netlist}")
    groups = {name: [] for name in PASSIVES}
    wires = {}
    for fields in lines:
        for name, (prefix, _, _) in PASSIVES.items():
            if re.fullmatch(prefix + r"[0-9a-z]+", fields[0], re.IGNORECASE):
                groups[name].append(fields)
        if fields[0].lower().startswith("xcw") and "cparasitic" in fields:
            value = next((field.split("=", 1)[1] for field in fields if field.lower().startswith("c=")), None)
            if value is None:
                raise MeasError(f"wire load without c=: {' '.join(fields)}")
            wires[fields[1]] = spice_number(value)
    for name, members in groups.items():
        if not members:
            raise MeasError(f"no {PASSIVES[name][0]} instances in the venladder subcircuit")
    return groups, wires


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MeasError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def passives_deck(groups, header):
    """Each group as its own subcircuit: 1 V DC across it, and a 20 kHz drive at either end with the other end
    grounded, for its resistance, its series capacitance and the capacitance that it hangs on either node."""
    parts, tests, prints = [], [], []
    for name, (_, node_a, node_b) in PASSIVES.items():
        rename = {node_a: "a", node_b: "b", "vss": "0"}
        parts.append(f".subckt part_{name} a b")
        for fields in groups[name]:
            model = max(index for index, field in enumerate(fields) if "=" not in field)
            nodes = [rename.get(node, f"{name}_{node}") for node in fields[1:model]]
            parts.append(" ".join([fields[0]] + nodes + fields[model:]))
        parts.append(".ends")
        if name in RESISTORS:
            tests += [f"Vdc_{name} dc_{name} 0 dc 1", f"Xdc_{name} dc_{name} 0 part_{name}"]
        for end in ("a", "b"):
            tests += [f"Vfa_{name}_{end} fa_{name}_{end} 0 dc 0 ac {1 if end == 'a' else 0}",
                      f"Vfb_{name}_{end} fb_{name}_{end} 0 dc 0 ac {1 if end == 'b' else 0}",
                      f"Xf_{name}_{end} fa_{name}_{end} fb_{name}_{end} part_{name}"]
        prints.append(name)
    control = ["op"]
    for name in RESISTORS:
        control += [f"let {name}_ohm = 1/(-i(vdc_{name}))", f"echo \"{name}_ohm = $&{name}_ohm\""]
    control.append(f"ac lin 1 {EDGE_HZ:g} {EDGE_HZ:g}")
    control.append(f"let w = 2*pi*{EDGE_HZ:g}")
    for name in prints:
        # currents into the group at each end with the named end driven
        control += [
            f"let yaa = -i(vfa_{name}_a)", f"let yba = -i(vfb_{name}_a)",
            f"let ybb = -i(vfb_{name}_b)", f"let yab = -i(vfa_{name}_b)",
            f"let {name}_series_f = imag(-yba)/w",
            f"let {name}_shunt_a_f = imag(yaa + yba)/w",
            f"let {name}_shunt_b_f = imag(ybb + yab)/w",
            f"echo \"{name}_series_f = $&{name}_series_f\"",
            f"echo \"{name}_shunt_a_f = $&{name}_shunt_a_f\"",
            f"echo \"{name}_shunt_b_f = $&{name}_shunt_b_f\"",
        ]
    names = [f"{name}_ohm" for name in RESISTORS]
    names += [f"{name}_{kind}" for name in prints for kind in ("series_f", "shunt_a_f", "shunt_b_f")]
    deck = "\n".join(["* model block: the top cell's passives", f".include {header}"] + parts + tests
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    return deck, names


def blocks(folder):
    """Every parameter of the model but the lock's Rx, which blocks_rx gives per code."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    groups, wires = top_passives()
    deck, names = passives_deck(groups, header)
    passive = ngspice(folder, "passives", deck, names)
    fdnr_names = ["master_rx_ohm", "fdnr2_d_fs", "fdnr2_req_ohm", "fdnr2_loop_lag_ns", "fdnr2_port_cap_ff",
                  "fdnr4_d_fs", "fdnr4_req_ohm", "fdnr4_loop_lag_ns", "fdnr4_port_cap_ff"]
    # The FDNR deck holds its cells alone: its port-level parameter vcm would clash with the vcm cell's name
    arms_netlist = folder / "fdnr_cells.spice"
    arms_netlist.write_text(subcircuits(Path(netlist).read_text(), ["cccfa", "fdnr2", "fdnr4"]))
    arms = ngspice(folder, "fdnr", FDNR_DECK.format(header=header, netlist=arms_netlist, root=ROOT), fdnr_names)
    out = ngspice(folder, "outbuf", OUTBUF_DECK.format(header=header, netlist=netlist),
                  ["out_shift_v", "vcm_v", "vin_dc_v", "out_gain"])
    rx = arms["master_rx_ohm"]
    port_a = arms["fdnr2_port_cap_ff"] * 1e-15
    port_b = arms["fdnr4_port_cap_ff"] * 1e-15
    # The arm bench fits Im Zin = tau/(w D) - Cp/(w^3 D^2): its lag holds 2 Cp Req from the port's own
    # capacitance, which the model carries on na and nb, so that share comes off the arm's lag.
    return {
        "CS": passive["cs_series_f"],
        "RBS": passive["rbs_ohm"],
        "R1": passive["r1_ohm"],
        "R3": passive["r3_ohm"],
        "R5": passive["r5_ohm"],
        "CL": passive["cl_shunt_a_f"],
        "RBL": passive["rbl_ohm"],
        "C_NS": (passive["cs_shunt_b_f"] + passive["rbs_shunt_b_f"] + passive["r1_shunt_a_f"]
                 + wires.get("ns", 0.0)),
        "C_NA": port_a + passive["r1_shunt_b_f"] + passive["r3_shunt_a_f"] + wires.get("na", 0.0),
        "C_NB": port_b + passive["r3_shunt_b_f"] + passive["r5_shunt_a_f"] + wires.get("nb", 0.0),
        "C_N5": passive["r5_shunt_b_f"] + passive["rbl_shunt_a_f"] + wires.get("n5", 0.0),
        "D2_PER_RX": arms["fdnr2_d_fs"] / rx,
        "REQ2_PER_RX": arms["fdnr2_req_ohm"] / rx,
        "TAU2": arms["fdnr2_loop_lag_ns"] * 1e-9 - 2 * port_a * arms["fdnr2_req_ohm"],
        "D4_PER_RX": arms["fdnr4_d_fs"] / rx,
        "REQ4_PER_RX": arms["fdnr4_req_ohm"] / rx,
        "TAU4": arms["fdnr4_loop_lag_ns"] * 1e-9 - 2 * port_b * arms["fdnr4_req_ohm"],
        "VCM": out["vcm_v"],
        "OUT_GAIN": out["out_gain"],
        "OUT_SHIFT": out["out_shift_v"],
    }, out["vin_dc_v"], {"fdnr2_port_f": port_a, "fdnr4_port_f": port_b,
                         "fdnr2_lag_s": arms["fdnr2_loop_lag_ns"] * 1e-9,
                         "fdnr4_lag_s": arms["fdnr4_loop_lag_ns"] * 1e-9}


LOCK_BALANCE_PCT = 1.0  # as benches/common/lock.inc: further off, the loop sits on another balance


def lock_rx(folder, code):
    """(unit Rx that the lock sets on one code, the lock's error in %)."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    values = ngspice(folder, f"lock_{code}", LOCK_DECK.format(header=header, netlist=netlist, root=ROOT, code=code),
                     ["lock_gate_v", "lock_err_pct", "rx_unit_ohm"])
    return values["rx_unit_ohm"], values["lock_err_pct"]


def locked_rx(folder, code):
    """The unit Rx on one code; a lock off its balance voids the model's parameters."""
    rx, error = lock_rx(folder, code)
    if abs(error) > LOCK_BALANCE_PCT:
        raise MeasError(f"the lock is {error:+.2f} % off its balance on code {code}; see lock_{code}.log")
    return rx


def check_parameters(parameters):
    for name, value in parameters.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasError(f"model parameter {name} is {value!r}")
    for name in ("CS", "RBS", "R1", "R3", "R5", "CL", "RBL", "C_NS", "C_NA", "C_NB", "C_N5", "RX", "D2_PER_RX",
                 "REQ2_PER_RX", "D4_PER_RX", "REQ4_PER_RX", "OUT_GAIN"):
        if name not in parameters:
            raise MeasError(f"model parameter {name} is missing")
        if parameters[name] <= 0:
            raise MeasError(f"model parameter {name} is {parameters[name]:g}, not positive")


def model_step(parameters):
    """Time step and samples per record point: half the shortest node time constant, at most MAX_DT."""
    tau_a = parameters["C_NA"] / (1 / parameters["R1"] + 1 / parameters["R3"]
                                  + 1 / (parameters["REQ2_PER_RX"] * parameters["RX"]))
    tau_b = parameters["C_NB"] / (1 / parameters["R3"] + 1 / parameters["R5"]
                                  + 1 / (parameters["REQ4_PER_RX"] * parameters["RX"]))
    dt = min(MAX_DT, 0.5 * min(tau_a, tau_b))
    decimate = max(1, int(round(SAMPLE_S / dt)))
    return dt, decimate


def run_model(folder, parameters, vin_dc, tag):
    """The model's step response from Icarus, one sample before the step and then one every DT * decimate."""
    check_parameters(parameters)
    dt, decimate = model_step(parameters)
    work = folder / f"model_{tag}"
    work.mkdir(exist_ok=True)
    lines = [f"    .{name}({value:.12e})" for name, value in sorted(parameters.items())]
    lines.append(f"    .DT({dt:.12e})")
    (work / "params.svh").write_text(",\n".join(lines) + "\n")
    steps = decimate * int(round(RECORD_S / (dt * decimate)))
    compile_ = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "-I", ".", f"-DSTEPS={steps}",
                               f"-DDECIMATE={decimate}", f"-DVIN_DC={vin_dc:.12e}", str(MODEL), str(TESTBENCH)],
                              cwd=work, capture_output=True, text=True)
    (work / "compile.log").write_text(compile_.stdout + compile_.stderr)
    if compile_.returncode != 0:
        raise MeasError(f"the model does not compile; see model_{tag}/compile.log")
    done = subprocess.run(["vvp", "-n", "model.vvp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish" not in done.stdout + done.stderr:
        raise MeasError(f"the model run failed; see model_{tag}/run.log")
    return read_step(work / "step.txt", steps // decimate + 1), dt * decimate


def read_step(path, count):
    text = Path(path).read_text().split()
    if len(text) != count:
        raise MeasError(f"{path.name} holds {len(text)} samples, not {count}")
    values = np.array([float(value) for value in text])
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{path.name} holds non-finite samples (the model ran away)")
    return values


def step_to_response(step, period, step_v, f):
    """H(f) from a step response sampled every period, the first sample taken before the step."""
    impulse = np.diff(step) / step_v
    times = (np.arange(1, step.size) - 0.5) * period
    response = np.empty(f.size, dtype=complex)
    for index, freq in enumerate(f):
        response[index] = np.sum(impulse * np.exp(-2j * np.pi * freq * times))
    return response


def model_response(folder, parameters, vin_dc, f, tag):
    step, period = run_model(folder, parameters, vin_dc, tag)
    return step_to_response(step, period, STEP_V, f)


def transistor_edges(folder, code):
    """Grid, transistors' response, the ladder's zeros and edge, and the transistors' edge on one code."""
    committed = committed_code(float(os.environ["SIGNOFF_IREF_SCALE"]))
    f, filt, ladder = record(trim.simulate(folder, code, committed))
    ladder_zeros, ladder_edge = ladder_reference(f, ladder)
    return f, filt, ladder_zeros, ladder_edge, filter_edge(f, filt, ladder_zeros)


def bench_committed(folder):
    iref_scale = float(os.environ["SIGNOFF_IREF_SCALE"])
    code = committed_code(iref_scale)
    parameters, vin_dc, ports = blocks(folder)
    parameters["RX"] = locked_rx(folder, code)
    f, _, ladder_zeros, ladder_edge, edge = transistor_edges(folder, code)
    model = model_response(folder, parameters, vin_dc, f, f"code{code}")
    model_edge = filter_edge(f, model, ladder_zeros)
    result = {"corner": os.environ["SIGNOFF_CORNER"], "temp": float(os.environ["SIGNOFF_TEMP"]), "code": code,
              "ladder_edge_khz": ladder_edge / 1e3, "transistor_edge_khz": edge / 1e3, "edge_khz": model_edge / 1e3,
              "edge_err_pct": 100.0 * (model_edge / edge - 1.0), "parameters": parameters, "ports": ports}
    (folder / "model_result.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"code = {code}")
    for name, value in sorted(parameters.items()):
        print(f"{name.lower()} = {value:.6e}")
    print(f"fdnr2_port_ff = {ports['fdnr2_port_f'] * 1e15:.3f}")
    print(f"fdnr4_port_ff = {ports['fdnr4_port_f'] * 1e15:.3f}")
    print(f"fdnr2_lag_ns = {ports['fdnr2_lag_s'] * 1e9:.3f}")
    print(f"fdnr4_lag_ns = {ports['fdnr4_lag_s'] * 1e9:.3f}")
    print(f"ladder_edge_khz = {ladder_edge / 1e3:.5f}")
    print(f"transistor_edge_khz = {edge / 1e3:.5f}")
    print(f"edge_khz = {model_edge / 1e3:.5f}")
    print(f"edge_err_pct = {100.0 * (model_edge / edge - 1.0):.4f}")
    print(f"model_vs_ladder_pct = {100.0 * (model_edge / ladder_edge - 1.0):.4f}")
    np.savetxt(folder / "model_response.txt", np.column_stack([f, np.abs(model)]), header="f_hz model_abs")
    return 0


def bench_curve(folder, checked):
    """The trim curve of the model at this corner, three codes of it against the transistors, and the
    responses at both ends of the code range."""
    iref_scale = float(os.environ["SIGNOFF_IREF_SCALE"])
    code = committed_code(iref_scale)
    parameters, vin_dc, _ = blocks(folder)
    f, _, ladder_zeros, ladder_edge, _ = transistor_edges(folder, code)
    curve, responses = {}, {}
    for each in CODES:
        rx, lock_error = lock_rx(folder, each)
        curve[each] = {"rx_unit_ohm": rx, "lock_err_pct": lock_error}
        if abs(lock_error) > LOCK_BALANCE_PCT:
            # recorded, not modelled: Rx there does not follow the code
            print(f"code{each}_lock_err_pct = {lock_error:.4f}")
            continue
        parameters["RX"] = rx
        model = model_response(folder, parameters, vin_dc, f, f"code{each}")
        edge = filter_edge(f, model, ladder_zeros)
        curve[each] |= {"edge_khz": edge / 1e3, "edge_vs_ladder_pct": 100.0 * (edge / ladder_edge - 1.0)}
        print(f"code{each}_edge_khz = {edge / 1e3:.5f}")
        responses[each] = model
    if not responses:
        raise MeasError("the lock is off its balance on every code")
    # the ends of the range that the lock holds (0 and 31 where it holds them all)
    for each in (min(responses), max(responses)):
        np.savetxt(folder / f"model_response_code{each}.txt", np.column_stack([f, np.abs(responses[each])]),
                   header="f_hz model_abs")
    worst = 0.0
    for each in checked:
        if "edge_khz" not in curve[each]:
            print(f"code{each}: the lock is {curve[each]['lock_err_pct']:+.2f} % off its balance, so the code is "
                  f"not checked against the transistors")
            continue
        _, _, _, _, edge = transistor_edges(folder, each)
        error = 100.0 * (curve[each]["edge_khz"] * 1e3 / edge - 1.0)
        curve[each]["transistor_edge_khz"] = edge / 1e3
        curve[each]["edge_err_pct"] = error
        print(f"code{each}_transistor_edge_khz = {edge / 1e3:.5f}")
        print(f"code{each}_edge_err_pct = {error:.4f}")
        worst = error if abs(error) > abs(worst) else worst
    print(f"ladder_edge_khz = {ladder_edge / 1e3:.5f}")
    print(f"curve_worst_err_pct = {worst:.4f}")
    result = {"corner": os.environ["SIGNOFF_CORNER"], "temp": float(os.environ["SIGNOFF_TEMP"]),
              "committed_code": code, "ladder_edge_khz": ladder_edge / 1e3, "codes": curve}
    (folder / "model_curve.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--curve", help="codes checked against the transistors, with commas")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if args.curve:
            checked = [int(code) for code in args.curve.split(",")]
            if len(checked) != 3 or any(code not in CODES for code in checked):
                raise MeasError(f"--curve takes three codes of 0 to 31, not {args.curve}")
            return bench_curve(folder, checked)
        return bench_committed(folder)
    except MeasError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
