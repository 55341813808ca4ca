import argparse
import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "docs"))

from meas.wrdata import MeasError  # noqa: E402
from figures import filter_edge, ladder_reference, record  # noqa: E402
from records import (RecordError, checkout, figure, match_rows, noise_contributors, point_folder,  # noqa: E402
                     read_codes, read_corners, read_figures, read_pending, read_rows, read_table, read_values,
                     worst_by_corner)

CONFIG = ROOT / "signoff/venladder.toml"
DOCS = ROOT / "docs"
VIEW = "schematic, with fdnr4 extracted from its drawn layout"
BLOCKS = [("vcm", "vcm reference and follower"), ("bias", "bias, every bias current that it sources included"),
          ("lock", "Rx lock and trim DAC"), ("fdnr2", "fdnr2"), ("fdnr4", "fdnr4"), ("outbuf", "output buffer")]

# Record of each plot: bench, file in its run folder, and the row whose value shows that the run gave one
RECORDS = {"ac": ("ac.dat", "edge_vs_ladder"), "step": ("step.dat", "step_stability"),
           "thd": ("tran.dat", "thd"), "noise": ("post.log", "noise")}
PICTURES = {"response": "response_corners.png", "passband": "passband.png", "step": "step_response.png",
            "thd": "thd_spectrum.png"}
MC_PICTURE = "mc_histogram.png"
LAYOUT_PICTURE = "fdnr_layout.png"
PICTURE_LIMIT = 60_000


class DatasheetError(Exception):
    pass


# PROSE

INTRO = """\
venladder is a fifth-order elliptic low-pass filter with a 20 kHz passband edge, about 1 dB of ripple and
transmission zeros at 31.1 and 46.8 kHz, for the input of a microcontroller's ADC. It reproduces the doubly
terminated LC prototype with L1 = 1.977, L2 = 0.188, L3 = 2.492, L4 = 0.520, L5 = 1.719, C2 = 0.977 and C4 = 0.794
(1 Ohm, 1 rad/s) as its Bruton C-R-D transform with r = 200 kOhm: rhigh resistors R1, R3, R5, MIM terminations
Cs = CL = 39.79 pF, and two grounded lossy FDNRs of two CC-CFAs each. The DC gain is 0.5 (-6.02 dB) from in to the
filter node, and the output follower adds a designed DC shift of about 0.7 V. The IP runs from one 3.0 to 3.6 V rail
on the kit's 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), cap_cmim and rhigh, over -40 to 85 C."""

TRIM = """\
The X resistance of every CC-CFA is locked to the rhigh unit of the series resistors, so Rx / R holds over
temperature and supply. The 5-bit code sets the lock ratio I_dac / I_test in steps of 0.5 % over +-7.75 %. The code
is chosen once per part, at its own supply and temperature, so that the passband edge lies within 0.2 % of the
RC-scaled ladder's. `make trim` searches it at the three design corners and writes trim/codes.inc: of the codes
inside that window it keeps the one whose response lies closest to the ladder's from DC to 16 kHz. The lock holds
one balance on every code at every corner (docs/lock-codes.md)."""

EDGE = """\
The trim puts the edge on the ladder scaled by the corner's own rhigh and cap_cmim, not on 20 kHz. rhigh's process
spread and its temperature coefficient, with the MIM capacitors' spread, move the absolute edge from about 12.5 kHz
on the slow process at -40 C to about 33.8 kHz on the fast process at 85 C. The ADC's sample rate must be chosen for
the highest edge that the part can have, because the filter does not hold 20 kHz by itself."""

ACQUISITION = """\
The ADC's sampling capacitor may be connected to out while it is still precharged to 0 V or to vdd. The output must
be back within 0.5 mV of its level within 200 ns, so the ADC's acquisition time must be at least 200 ns."""

CHANGES = [
    "The published CC-CFA is BiCMOS, with Rx = VT / 2 IB. SG13G2 has no complementary bipolar device, so the "
    "translinear loops are MOS in strong inversion and Rx = 1 / (gm2 + gm4). Rx then follows the square root of IB "
    "and the process rather than IB alone, so it can't be set open-loop.",
    "The MOS loop needs more headroom than the 1.2 V devices give (two gate-source drops and two saturation voltages "
    "in each branch), so every transistor is a 3.3 V device and the IP runs from 3.0 to 3.6 V.",
    "Rx is locked to rhigh. Twin master cells carry +I_test and -I_test, and the lock amplifier sets their IB until "
    "their X difference equals the drop of I_src + I_dac across a lock resistor of R1 segments. I_test and I_dac are "
    "taken from the tracking line that the lock itself drives, so the ratio, not an absolute current, sets Rx, and "
    "every slave cell follows the masters' IB.",
    "The DAC trims the lock's ratio I_dac / I_test rather than scaling iref. Under the lock Rx no longer depends on "
    "iref, which feeds only the fixed group (vcm, output buffer, lock amplifier), so the ratio is what moves Rx, "
    "in equal steps of 0.5 %.",
    "The NMOS followers sit in isolated p-wells tied to their own sources, so body effect leaves the Y-to-X and "
    "Z-to-W gains (about 0.99). C1 and C2 are still sized for the measured gain product rather than from "
    "D = C1 C2 Rx2 alone.",
    "The W buffer is a second translinear class-AB follower, so W sits at Z's level.",
    "Each integrating capacitor has an rhigh lead resistor that cancels the FDNR loop's lag: 10.1 um of rhigh "
    "in fdnr2's schematic, and 10.66 um in the drawn fdnr4, set on its extraction.",
]


# RECORDS

def whole_run_label(whole):
    report = whole / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no such report; run `signoff run signoff/venladder.toml` (make test)")
    try:
        content = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report}: {error}") from None
    verdict = content.get("verdict")
    if not verdict:
        raise DatasheetError(f"{report}: no verdict")
    finished = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return (f"`signoff run signoff/venladder.toml`, {verdict}, finished {finished:%Y-%m-%d %H:%M} UTC, read on "
            f"{checkout()}")


def point_of(row, corner):
    """signoff's point of a row at a corner whose conditions are single values (vdd = 3.0, not a list)."""
    changes = []
    for name, value in sorted(row.at.items()):
        if isinstance(value, list):
            raise DatasheetError(f"row {row.name} sweeps {name}; a plot needs one point")
        changes.append(f"{name}={value}")
    return " ".join([corner, *changes])


def locate(bench, corner, rows, sources):
    """(path, run label) of a plot's record at a corner, from the first source whose run has the witness row's value."""
    name, witness = RECORDS[bench]
    row = rows[witness]
    folder = point_folder(point_of(row, corner))
    for label, base, values in sources(corner):
        path = base / "spec" / bench / folder / name
        if path.is_file() and any(value.row == witness and value.corner == corner for value in values):
            return path, label
    return None


class Sources:
    def __init__(self, whole, extra):
        self.whole = whole
        self.extra = extra
        self.whole_values = read_values(whole / "spec/values.csv")
        self.whole_label = whole_run_label(whole)
        self.fallback = {}

    def __call__(self, corner):
        found = [(self.whole_label, self.whole, self.whole_values)]
        if self.extra is not None:
            base = self.extra / corner
            if corner not in self.fallback and (base / "spec/values.csv").is_file():
                self.fallback[corner] = read_values(base / "spec/values.csv")
            if corner in self.fallback:
                label = f"`make datasheet`'s own run at {corner} (`signoff sim` into {base.relative_to(ROOT)})"
                found.append((label, base, self.fallback[corner]))
        return found


def records(rows, corners, sources):
    """{bench: {corner: (path, label)}}; a record that no run holds stops the datasheet."""
    found = {}
    for bench in RECORDS:
        for corner in corners:
            where = locate(bench, corner, rows, sources)
            if where is None:
                raise DatasheetError(f"no run holds the {bench} record at {corner}: run `make datasheet`, which "
                                     f"makes the runs that the whole run lacks")
            found.setdefault(bench, {})[corner] = where
    return found


def missing_corners(rows, corners, sources):
    return [corner for corner in corners if any(locate(bench, corner, rows, sources) is None for bench in RECORDS)]


def block_figures(folder, corners):
    """{corner: figures} of the blocks deck at every corner."""
    found = {}
    names = [f"idd_{block}_ua" for block, _ in BLOCKS]
    names += ["idd_total_ua", "out_dc_v", "filter_dc_v", "vcm_v", "vdd_v", "vcm_zout_kohm", "code"]
    for corner in corners:
        log = folder / "spec/blocks" / corner / "run.log"
        printed = read_figures(log)
        found[corner] = {name: figure(printed, name, log) for name in names}
        total = sum(found[corner][f"idd_{block}_ua"] for block, _ in BLOCKS)
        if abs(total - found[corner]["idd_total_ua"]) > 1e-3 * found[corner]["idd_total_ua"]:
            raise DatasheetError(f"{log}: the blocks add up to {total:.3f} uA of {found[corner]['idd_total_ua']:.3f} uA")
    return found


def model_figures(whole, corners):
    """{corner: {figure: value}} that the model bench printed, from its run folders; empty where it did not run."""
    found = {}
    for corner in corners:
        folder = whole / "spec/model" / corner
        printed = {}
        for log in sorted(folder.glob("*.log")) if folder.is_dir() else []:
            printed |= read_figures(log)
        found[corner] = {name: numbers[0] for name, numbers in printed.items()
                         if name in ("edge_khz", "transistor_edge_khz", "edge_err_pct") and len(set(numbers)) == 1}
    return found


# TEXT

def number(value):
    return f"{value:.4g}"


def signed(value):
    return f"{value:+.3g}"


def condition(where, row):
    """Words for a value's point beyond its corner: a temperature the row sweeps, and its statistic."""
    head, _, statistic = where.partition(", ")
    words = [word.replace("temp=", "") + " C" for word in head.split()[1:]
             if word.startswith("temp=") and isinstance(row.at.get("temp"), list)]
    if statistic:
        words.append(statistic)
    return ", ".join(words)


def corner_cell(row, values, corner):
    """Every value of the row at the corner, with the margin of the worst; blank where the row is not set."""
    if not row.applies_at(corner):
        return ""
    mine = [value for value in values if value.row == row.name and value.corner == corner]
    if not mine:
        return "no value"
    worst = worst_by_corner(mine, row)[corner]
    by_point = {}
    for value in mine:
        by_point.setdefault(value.where, []).append(value.value)
    parts = []
    for where, numbers in by_point.items():
        text = " / ".join(number(value) for value in numbers)
        words = condition(where, row) if len(by_point) > 1 else ""
        parts.append(f"{text} ({words})" if words else text)
    return "; ".join(parts) + f" [{signed(row.margin(worst.value))}]"


# Benches whose deck holds the whole filter or the lock-loop top, where fdnr4 is its extraction
FILTER_BENCHES = {"ac", "yield", "drift", "tran", "thd", "step", "startup", "supply", "offset", "noise", "stab"}
ARM_BENCHES = {"fdnr_mismatch", "fdnr_drift", "fdnr_window"}


def view_of(row):
    """What a row's figure was simulated on: the model, the schematic, or the schematic with fdnr4 extracted."""
    bench, name = row.figure.split(".", 1)
    if bench == "model":
        return "model against the schematic with fdnr4 extracted"
    if bench in FILTER_BENCHES or (bench in ARM_BENCHES and name.startswith("fdnr4")):
        return "schematic, fdnr4 extracted"
    return "schematic"


def status_cell(row, entry, pending_keys):
    """signoff's status without its own view words, which name the schematic for every row of kind models."""
    if entry is None:
        return "not in the run"
    text = entry["Status"].replace(" on the schematic", "")
    if f"venladder:spec:{row.name}" in pending_keys:
        text += ", pending"
    return text


def row_table(rows, entries, values, corners, pending_keys):
    lines = ["| row | about | limit | " + " | ".join(corners) + " | status | view |",
             "|---" * (len(corners) + 5) + "|"]
    for row in rows:
        cells = [corner_cell(row, values, corner) for corner in corners]
        stretch = " (stretch)" if row.stretch else ""
        lines.append(f"| `{row.name}` | {row.about}{stretch} | {row.limit_text()} | " + " | ".join(cells)
                     + f" | {status_cell(row, entries.get(row.name), pending_keys)} | {view_of(row)} |")
    return "\n".join(lines)


def spread(values):
    return max(values) - min(values)


def picture(name, caption):
    return f"![{caption}]({name})\n\n{caption}"


def pending_words(key, rows):
    name = key.rsplit(":", 1)[-1]
    if key.startswith("venladder:spec:"):
        row = rows.get(name)
        if row is None:
            return f"`{name}` (a row that the configuration does not hold)"
        kind = "specification row" if row.source.endswith("limits.toml") else "project row"
        return f"`{name}` ({kind})"
    return f"`{key}` (project item)"


def build(args):
    corners = read_corners(CONFIG, ROOT)
    rows_in_order = read_rows(CONFIG, ROOT)
    rows = {row.name: row for row in rows_in_order}
    whole = args.whole
    matched = match_rows(read_table(whole / "spec/table.md"), rows_in_order)
    entries = {row.name: entry for row, entry in matched}
    sources = Sources(whole, args.extra)
    values = sources.whole_values
    run = sources.whole_label
    pending = read_pending(ROOT / "signoff/pending")
    pending_keys = {key for key, _ in pending}
    codes = read_codes(ROOT / "trim/codes.inc")
    if missing := [corner for corner in corners if corner not in codes]:
        raise DatasheetError(f"trim/codes.inc has no code for {', '.join(missing)}")
    found = records(rows, corners, sources)
    blocks = block_figures(args.blocks, corners)
    blocks_run = (f"the blocks deck (benches/blocks.sp, through benches/datasheet.toml) that `make datasheet` runs "
                  f"at each corner on the committed code, {VIEW}")
    models = model_figures(whole, corners)
    for name in (MC_PICTURE, LAYOUT_PICTURE):
        if not (DOCS / name).is_file():
            raise DatasheetError(f"docs/{name} is missing: `make mc` draws the histogram, `make fdnr-picture` the layout")

    import plots  # matplotlib, which the tests do without

    def source_of(bench):
        labels = list(dict.fromkeys(label for _, label in found[bench].values()))
        return "; ".join(labels)

    def run_title(bench):
        return "whole run" if source_of(bench) == run else "make datasheet's own runs"

    plots.response({c: found["ac"][c][0] for c in corners}, DOCS / PICTURES["response"], f"ac bench, {run_title('ac')}")
    plots.passband({c: found["ac"][c][0] for c in corners}, DOCS / PICTURES["passband"], f"ac bench, {run_title('ac')}")
    plots.step({c: found["step"][c][0] for c in corners}, DOCS / PICTURES["step"], f"step bench, {run_title('step')}")
    plots.thd_spectrum({c: found["thd"][c][0] for c in corners}, DOCS / PICTURES["thd"],
                       f"thd bench at 3.0 V, {run_title('thd')}")
    for name in [*PICTURES.values(), MC_PICTURE, LAYOUT_PICTURE]:
        size = (DOCS / name).stat().st_size
        if size > PICTURE_LIMIT:
            raise DatasheetError(f"docs/{name} is {size} bytes, above {PICTURE_LIMIT}")

    out = []
    out.append("# venladder\n")
    out.append("This file is generated by docs/datasheet.py (`make datasheet`); change the generator, not the file.\n")
    out.append(INTRO + "\n")
    out.append(f"Unless a caption or a line names another run, every figure here comes from the whole sign-off run in "
               f"build/signoff/venladder ({run}). Every bench there holds the whole transistor-level filter on the "
               f"committed trim codes, {VIEW} (C only).\n")

    out.append(picture(PICTURES["response"],
                       f"Response at the three corners against the corner-scaled ladder (dashed), and their difference "
                       f"up to 1.2 times the ladder's edge. Run: {source_of('ac')}; ac bench, {VIEW}.") + "\n")
    out.append(picture(PICTURES["passband"],
                       f"Passband detail: each corner on its own ladder's edge, relative to the ladder's DC gain, with "
                       f"the 1 dB line. Run: {source_of('ac')}; ac bench, {VIEW}.") + "\n")

    # PINS
    vcm = [blocks[c]["vcm_v"] / blocks[c]["vdd_v"] for c in corners]
    zout = [blocks[c]["vcm_zout_kohm"] for c in corners]
    out.append("## Pins\n")
    out.append("| pin | direction | level | load or source |\n|---|---|---|---|")
    out.append("| vdd, vss | supply | 3.0 to 3.6 V, 0 V | one analog rail |")
    out.append("| in | input | DC at 0.45 vdd, 200 mVpp | driven through 1 kOhm in every bench |")
    out.append(f"| out | output | filter node + {min(blocks[c]['out_dc_v'] - blocks[c]['filter_dc_v'] for c in corners):.2f} "
               f"to {max(blocks[c]['out_dc_v'] - blocks[c]['filter_dc_v'] for c in corners):.2f} V | the ADC's 2 pF "
               f"sampling capacitor and 0.1 pF of wire |")
    out.append("| iref | input | 5 uA into the pin, 4.5 to 5.5 uA over the corners | the microcontroller's reference "
               "current, 10 MOhm // 1 pF source |")
    out.append("| code4..code0 | input | 0 or vdd | trim code, code4 the MSB, set once per part |")
    out.append(f"| vcm | output | {min(vcm):.3f} to {max(vcm):.3f} vdd | reference for the ADC driver; "
               f"{min(zout):.1f} to {max(zout):.1f} kOhm at 1 kHz; load at most 10 pF and no DC current, the load "
               f"at which the stab bench shows the vcm loop's margin |\n")
    out.append(f"The levels of out, vcm and their impedance come from {blocks_run}.\n")

    # PORT CONDITIONS
    out.append("## Port conditions\n")
    out.append("| corner | vdd (V) | out (V) | filter node (V) | vcm (V) | vcm impedance at 1 kHz (kOhm) |")
    out.append("|---|---|---|---|---|---|")
    for c in corners:
        b = blocks[c]
        out.append(f"| {c} | {b['vdd_v']:.2f} | {b['out_dc_v']:.3f} | {b['filter_dc_v']:.3f} | {b['vcm_v']:.3f} | "
                   f"{b['vcm_zout_kohm']:.1f} |")
    outs = [blocks[c]["out_dc_v"] for c in corners]
    out.append("")
    out.append(f"Over the three corners the DC level of out spreads by {1e3 * spread(outs):.0f} mV "
               f"({min(outs):.3f} to {max(outs):.3f} V), mostly because vcm and in follow 0.45 vdd. Mismatch adds the "
               f"offset of the offset row below. Run: {blocks_run}.\n")
    low = worst_by_corner(values, rows["acquisition_low"])
    high = worst_by_corner(values, rows["acquisition_high"])
    if set(low) != set(corners) or set(high) != set(corners):
        raise DatasheetError("the whole run lacks acquisition_low or acquisition_high at some corner")
    out.append(ACQUISITION + f" The output was back within {min(v.value for v in low.values()):.0f} to "
               f"{max(v.value for v in low.values()):.0f} ns from 0 V and {min(v.value for v in high.values()):.0f} to "
               f"{max(v.value for v in high.values()):.0f} ns from vdd over the three corners (outbuf bench, whole "
               f"run).\n")
    out.append("The reference current iref is 5 uA into the pin. The corners take it at 0.9, 1.0 and 1.1 times that "
               "(4.5, 5.0 and 5.5 uA), and the trim code absorbs the change of Rx that follows.\n")

    # TRIM
    out.append("### Trim\n")
    out.append(TRIM + "\n")
    out.append("| corner | iref (uA) | code | edge against the ladder in the trim search | in this run |")
    out.append("|---|---|---|---|---|")
    trimmed = worst_by_corner(values, rows["trim_window"])
    for c in corners:
        code = codes[c]
        now = f"{trimmed[c].value:+.3f} %" if c in trimmed else "no value"
        out.append(f"| {c} | {5 * code.iref_scale:.1f} | {code.code} | {code.edge_err_pct:+.3f} % | {now} |")
    out.append("")
    out.append(f"The codes are from `make trim` on the {VIEW}, and they lie between "
               f"{min(code.code for code in codes.values())} and {max(code.code for code in codes.values())} of the "
               f"range 0 to 31. The last column is the ac bench's edge on the same code in the whole run.\n")

    # ABSOLUTE EDGE
    out.append("### Passband edge at each corner\n")
    out.append(EDGE + "\n")
    out.append("| corner | rhigh against typical | cap_cmim against typical | ladder edge (kHz) | filter edge (kHz) |")
    out.append("|---|---|---|---|---|")
    for c in corners:
        path = found["ac"][c][0]
        f, filt, ladder = record(path)
        zeros, ladder_edge = ladder_reference(f, ladder)
        log = read_figures(path.parent / "run.log")
        out.append(f"| {c} | {figure(log, 'rhigh_ratio', path.parent / 'run.log'):.3f} | "
                   f"{figure(log, 'cmim_ratio', path.parent / 'run.log'):.3f} | {ladder_edge / 1e3:.2f} | "
                   f"{filter_edge(f, filt, zeros) / 1e3:.2f} |")
    out.append("")
    out.append(f"Run: {source_of('ac')}; ac bench, {VIEW}.\n")

    # PERFORMANCE
    spec_rows = [row for row in rows_in_order if row.source.endswith("limits.toml")]
    own_rows = [row for row in rows_in_order if not row.source.endswith("limits.toml")]
    out.append("## Performance\n")
    out.append(f"Every row of the specification and of the project at every corner, from the whole run ({run}). "
               f"A cell holds the row's value at that corner (every point where the row sweeps temperature, both "
               f"bounds for a 3-sigma row) and, in brackets, the margin of the worst one to the nearest limit, in the "
               f"row's unit and negative where the limit is missed. A blank cell is a corner that the row is not set "
               f"for. The status is signoff's, and 'pending' marks a row that stands in signoff/pending. The passband "
               f"row compares DC to 16 kHz at every corner, which lies past the ladder's edge at ss.\n")
    out.append("### Specification\n")
    out.append(row_table(spec_rows, entries, values, corners, pending_keys) + "\n")
    out.append("### Project rows\n")
    out.append(row_table(own_rows, entries, values, corners, pending_keys) + "\n")

    out.append(picture(PICTURES["step"],
                       f"Change of out after a 100 mV input step 6 ms into the run, against the corner-scaled ladder "
                       f"(dashed). Run: {source_of('step')}; step bench, {VIEW}.") + "\n")
    out.append(picture(PICTURES["thd"],
                       f"Harmonics of out for 200 mVpp at 2 kHz at 3.0 V, from the last two periods of the transient. "
                       f"Run: {source_of('thd')}; thd bench, {VIEW}.") + "\n")
    out.append(picture(MC_PICTURE,
                       f"Largest deviation of each mismatch sample from the corner-scaled ladder, DC to its edge, on the "
                       f"slow corner's code at 3.0 V, -40 and 85 C. Run: `make mc` (`signoff sim signoff/venladder.toml "
                       f"yield --samples 100`, fixed seeds, into build/mc); yield bench, {VIEW}. The whole run draws the "
                       f"same seeds for the yield row.") + "\n")

    # NOISE
    out.append("## Noise\n")
    out.append("The five largest contributors to the output noise from 1 Hz to 20 kHz (noise bench, figures "
               f"noise_top1 to noise_top5 and the device paths of its log). Run: {source_of('noise')}; {VIEW}, so a "
               f"device of fdnr4 carries its extracted name.\n")
    contributors = {c: noise_contributors(found["noise"][c][0]) for c in corners}
    out.append("| rank | " + " | ".join(corners) + " |")
    out.append("|---" * (len(corners) + 1) + "|")
    for rank in range(5):
        out.append(f"| {rank + 1} | " + " | ".join(f"{contributors[c][rank][0]}, {contributors[c][rank][1]:.1f} uVrms"
                                                   for c in corners) + " |")
    out.append("")

    # SUPPLY
    out.append("## Supply current of each block\n")
    out.append(f"Current that each block draws from vdd at the operating point. Run: {blocks_run}. The bias cell's "
               f"outputs are PMOS sources, so the bias currents that it feeds the other blocks are counted in the bias "
               f"line. The 5 uA of iref flows in through its own pin and is not counted.\n")
    out.append("| block | " + " | ".join(f"{c} (uA)" for c in corners) + " |")
    out.append("|---" * (len(corners) + 1) + "|")
    for block, words in BLOCKS:
        out.append(f"| {words} | " + " | ".join(f"{blocks[c][f'idd_{block}_ua']:.2f}" for c in corners) + " |")
    out.append("| total | " + " | ".join(f"{blocks[c]['idd_total_ua']:.2f}" for c in corners) + " |\n")

    # MODEL
    out.append("## Model\n")
    model_values = worst_by_corner(values, rows["model_edge"])
    if model_values:
        out.append(f"The model bench compares the passband edge of the SystemVerilog model with the transistors' at the "
                   f"same corner (row model_edge, whole run; the transistors are the {VIEW}).\n")
        out.append("| corner | model edge (kHz) | transistor edge (kHz) | difference (%) |\n|---|---|---|---|")
        for c in corners:
            printed = models[c]
            error = f"{model_values[c].value:+.3f}" if c in model_values else "no value"
            out.append(f"| {c} | {printed['edge_khz']:.3f} | {printed['transistor_edge_khz']:.3f} | {error} |"
                       if "edge_khz" in printed and "transistor_edge_khz" in printed
                       else f"| {c} | not in the run's log | not in the run's log | {error} |")
        out.append("")
    else:
        status = entries["model_edge"]["Status"] if "model_edge" in entries else "not in the run"
        out.append(f"The model's agreement is absent from this datasheet. The whole run has no value of model_edge "
                   f"(signoff: {status}), because the model bench has not run, so there is no model.edge_khz, "
                   f"model.transistor_edge_khz or model.edge_err_pct at any corner.\n")

    out.append("The model's edge over all 32 codes at each corner, three codes of it against the transistors, and its "
               "response at both ends of the code range and both temperature ends are in docs/model-records.md "
               "(`make model-curve`, with the run that made them).\n")

    # CHANGES
    out.append("## Changes from the published CC-CFA\n")
    out.append("\n".join(f"- {text}" for text in CHANGES) + "\n")

    # LAYOUT
    out.append("## Layout\n")
    out.append(picture(LAYOUT_PICTURE,
                       "fdnr4 as drawn by layout/fdnr4.tcl (`make fdnr-layout`), the picture by layout/picture.py "
                       "(`make fdnr-picture`); view: layout. It passes DRC and its extraction rows in "
                       "signoff/fdnr.toml, and netgen's match run from the Makefile (`make lvs`); signoff's own LVS refuses the "
                       "isolated wells' isolbox (signoff/pending). The other cells are not drawn yet.") + "\n")

    # OPEN ITEMS
    out.append("## Open items\n")
    out.append("What stays open, one line for each entry of signoff/pending, in the file's own words (their figures "
               "are from the runs that each line names).\n")
    out.append("\n".join(f"- {pending_words(key, rows)}: {reason}" for key, reason in pending) + "\n")

    text = "\n".join(out)
    args.out.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write docs/datasheet.md and its plots from the runs.")
    parser.add_argument("--whole", type=Path, default=ROOT / "build/signoff/venladder", help="the whole run's folder")
    parser.add_argument("--extra", type=Path, default=ROOT / "build/datasheet/filter",
                        help="make datasheet's own filter runs, one folder a corner")
    parser.add_argument("--blocks", type=Path, default=ROOT / "build/datasheet/blocks", help="the blocks deck's run")
    parser.add_argument("--out", type=Path, default=DOCS / "datasheet.md")
    parser.add_argument("--missing", action="store_true",
                        help="print the corners whose plot records the whole run lacks, and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.missing:
            rows = {row.name: row for row in read_rows(CONFIG, ROOT)}
            sources = Sources(args.whole, None)
            print(" ".join(missing_corners(rows, read_corners(CONFIG, ROOT), sources)))
            return 0
        build(args)
    except (DatasheetError, RecordError, MeasError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
