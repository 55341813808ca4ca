import csv
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = ("not measured", "measured", "met", "missed")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    """A record that is missing, or that cannot be read whole."""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: list = field(default_factory=list)
    reason: str = ""
    stretch: bool = False
    statistic: str = "worst"
    samples: int = 0
    at: dict = field(default_factory=dict)
    source: str = ""  # the file that holds the row

    @property
    def label(self):
        """The row's words in spec/table.md."""
        return self.about or self.name

    def applies_at(self, corner):
        return not self.corners or corner in self.corners

    def margin(self, value):
        """Distance inside the nearest limit, negative outside it."""
        sides = [value - self.minimum] if self.minimum is not None else []
        sides += [self.maximum - value] if self.maximum is not None else []
        if not sides:
            raise RecordError(f"row {self.name} has no limit")
        return min(sides)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            if self.minimum == -self.maximum:
                return f"+-{self.maximum:g}{unit}"
            return f"{self.minimum:g} to {self.maximum:g}{unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}{unit}"
        return f"at least {self.minimum:g}{unit}"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None


def config_files(path, root=None):
    """The configuration and every file that it includes, in order, each with its parsed content."""
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    found = []
    pending = [path]
    while pending:
        current = pending.pop(0)
        if current in [done for done, _ in found]:
            raise RecordError(f"{current} is included twice")
        content = read_toml(current)
        found.append((current, content))
        included = content.get("include", [])
        included = [included] if isinstance(included, str) else included
        pending += [root / name for name in included]
    return found


def read_rows(config, root=None):
    """Every [[spec]] row of the configuration and its includes, in the order of the files."""
    rows = []
    for path, content in config_files(config, root):
        for entry in content.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise RecordError(f"{path}: a [[spec]] row without name or figure")
            rows.append(Row(
                name=entry["name"], figure=entry["figure"], minimum=entry.get("min"), maximum=entry.get("max"),
                unit=entry.get("unit", ""), about=entry.get("about", ""), corners=list(entry.get("corners", [])),
                reason=entry.get("reason", ""), stretch=bool(entry.get("stretch", False)),
                statistic=entry.get("statistic", "worst"), samples=int(entry.get("samples", 0)),
                at=dict(entry.get("at", {})), source=str(path)))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise RecordError(f"{config}: two rows share a name")
    return rows


def read_corners(config, root=None):
    """The names of the configuration's [[corner]] entries, in order."""
    names = [entry["name"] for _, content in config_files(config, root) for entry in content.get("corner", [])]
    if not names:
        raise RecordError(f"{config}: no [[corner]] entry")
    return names


def split_table_line(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        raise RecordError(f"not a table line: {line.strip()[:60]!r}")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """The rows of a spec/table.md, as dicts keyed by its column names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such table; the run did not finish")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no header")
    if split_table_line(lines[0]) != TABLE_COLUMNS:
        raise RecordError(f"{path}: unexpected header {lines[0][:80]!r}")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            cells = split_table_line(line)
        except RecordError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
        if len(cells) != len(TABLE_COLUMNS):
            raise RecordError(f"{path}:{number}: {len(cells)} columns, expected {len(TABLE_COLUMNS)}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        entry["Stretch"] = entry["Status"].endswith(" (stretch)")
        status = entry["Status"].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in STATUS_WORDS:
            raise RecordError(f"{path}:{number}: unknown status {entry['Status']!r}")
        entry["Verdict"] = status
        entries.append(entry)
    return entries


def match_rows(entries, rows):
    """[(row, table entry)] in the table's order; every entry must name exactly one row."""
    matched = []
    for entry in entries:
        found = [row for row in rows if row.label == entry["Row"]]
        if len(found) != 1:
            words = "no row" if not found else f"{len(found)} rows"
            raise RecordError(f"table line {entry['Row'][:60]!r} matches {words} of the configuration")
        matched.append((found[0], entry))
    return matched


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0].rstrip(",")


def read_values(path):
    """Every line of a spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file; the run did not finish")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise RecordError(f"{path}: unexpected header {header!r}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_COLUMNS):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
            try:
                number_value = float(fields[2])
            except ValueError:
                raise RecordError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(number_value) or not fields[1].strip():
                raise RecordError(f"{path}:{number}: not a finite value at a named point")
            values.append(Value(fields[0], fields[1], number_value, fields[3], fields[4]))
    return values


def worst_by_corner(values, row):
    """{corner: worst Value} of one row, the worst being the one with the least margin."""
    worst = {}
    for value in values:
        if value.row != row.name:
            continue
        kept = worst.get(value.corner)
        if kept is None or row.margin(value.value) < row.margin(kept.value):
            worst[value.corner] = value
    return worst


def read_figures(path):
    """{name: [numbers]} of every 'name = number' line of a run's log; other lines are left alone."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        figures.setdefault(match[1], []).append(number)
    return figures


def figure(figures, name, path):
    """The one finite value of a figure in a log read by read_figures."""
    numbers = figures.get(name)
    if not numbers:
        raise RecordError(f"{path}: no line '{name} = number'")
    if len(set(numbers)) != 1 or not math.isfinite(numbers[0]):
        raise RecordError(f"{path}: {name} is not one finite number: {numbers}")
    return numbers[0]


def point_folder(point):
    """The run folder name that signoff gives a point ('ss_3v0_m40 temp=-40 vdd=3.0 sample 4')."""
    return re.sub(r"[^\w.+-]", "_", point)


SAMPLE_FOLDER = re.compile(r"_temp_(-?\d+(?:\.\d+)?)_.*_sample_(\d+)$")


def yield_deviations(folder, samples):
    """{temperature: [(dev_db, within_1db)]} from the post.log of every sample of a yield run.

    Every temperature must hold exactly `samples` samples, numbered 1 to `samples`, each with both figures.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such run folder")
    found = {}
    for run in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.search(run.name)
        if not match:
            continue
        figures = read_figures(run / "post.log")
        deviation = figure(figures, "dev_db", run / "post.log")
        within = figure(figures, "within_1db", run / "post.log")
        if within not in (0.0, 1.0):
            raise RecordError(f"{run}/post.log: within_1db is {within:g}, not 0 or 1")
        found.setdefault(float(match[1]), {})[int(match[2])] = (deviation, bool(within))
    if not found:
        raise RecordError(f"{folder}: no sample folders")
    for temp, runs in found.items():
        if sorted(runs) != list(range(1, samples + 1)):
            raise RecordError(f"{folder}: {len(runs)} samples at {temp:g} C, expected samples 1 to {samples}")
    return {temp: [runs[number] for number in sorted(runs)] for temp, runs in sorted(found.items())}


CONTRIBUTOR_LINE = re.compile(r"^noise contributor (\d+): (\S+), (\S+) uVrms$")


def noise_contributors(path, count=5):
    """[(device, uVrms)] of the noise bench's post.log, largest first, checked against its noise_topN_uvrms."""
    path = Path(path)
    figures = read_figures(path)
    ranked = {}
    for line in path.read_text(errors="replace").splitlines():
        match = CONTRIBUTOR_LINE.match(line.strip())
        if match:
            try:
                ranked[int(match[1])] = (match[2], float(match[3]))
            except ValueError:
                raise RecordError(f"{path}: unreadable contributor line {line.strip()!r}") from None
    if sorted(ranked) != list(range(1, count + 1)):
        raise RecordError(f"{path}: contributor lines {sorted(ranked)}, expected 1 to {count}")
    found = []
    for rank in range(1, count + 1):
        device, value = ranked[rank]
        printed = figure(figures, f"noise_top{rank}_uvrms", path)
        if abs(printed - value) > 0.051 + 1e-4 * abs(printed):
            raise RecordError(f"{path}: contributor {rank} reads {value} uVrms, noise_top{rank}_uvrms {printed}")
        found.append((device, printed))
    return found


PENDING_LINE = re.compile(r"^(\S+)\s+(\S.*)$")


def read_pending(path):
    """[(key, reason)] of a pending list; comment and blank lines are skipped, any other line needs both."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such pending list")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = PENDING_LINE.match(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: a key without its reason")
        found.append((match[1], match[2].strip()))
    return found


# corner, iref_scale, code, edge error, then the passband deviation where the search recorded it, and the window
CODE_COMMENT = re.compile(r"^\*\s+(\w+)\s+(\d+(?:\.\d+)?)\s+(\d+)\s+(-?\d+(?:\.\d+)?)\s+"
                          r"(?:(\d+(?:\.\d+)?)\s+)?(yes|no)\s*$")
CODE_KEY = re.compile(r"^if abs\(corner_key - (\d+(?:\.\d+)?)\) < 1e-6$")
CODE_LET = re.compile(r"^let code = (\d+)$")


@dataclass
class Code:
    corner: str
    iref_scale: float
    code: int
    edge_err_pct: float
    inside: bool
    pass_dev_db: float | None = None


def read_codes(path):
    """{corner: Code} of trim/codes.inc; its comment table must agree with the code that each key sets."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such code file")
    table = {}
    keyed = {}
    key = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if match := CODE_COMMENT.match(line):
            table[match[1]] = Code(match[1], float(match[2]), int(match[3]), float(match[4]), match[6] == "yes",
                                   float(match[5]) if match[5] else None)
        elif match := CODE_KEY.match(line):
            key = float(match[1])
        elif match := CODE_LET.match(line):
            if key is None:
                raise RecordError(f"{path}:{number}: a code outside any corner key")
            keyed[key] = int(match[1])
            key = None
    if not table:
        raise RecordError(f"{path}: no corner line in the comment table")
    for code in table.values():
        if keyed.get(code.iref_scale) != code.code:
            raise RecordError(f"{path}: {code.corner} is listed on code {code.code}, and iref_scale "
                              f"{code.iref_scale:g} sets {keyed.get(code.iref_scale)}")
    if len(keyed) != len(table):
        raise RecordError(f"{path}: {len(keyed)} keyed codes, {len(table)} listed corners")
    return table


def checkout():
    """The commit of the project's checkout, and whether its files outside docs/ differ from it."""
    root = Path(__file__).resolve().parents[1]
    found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0:
        raise RecordError(f"git cannot name the checkout's commit: {found.stderr.strip()}")
    changed = subprocess.run(["git", "-C", str(root), "diff", "--quiet", "HEAD", "--", ".", ":(exclude)docs"])
    return f"commit {found.stdout.strip()}" + (" with uncommitted changes" if changed.returncode else "")
