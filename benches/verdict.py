import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from records import RecordError, match_rows, read_rows, read_table  # noqa: E402


def judge(matched, corner=None, exit_status=0):
    """(report lines, failed) from signoff's own status of each row.

    Only whether a row applies is decided here: a row with a corners list applies at those corners alone, and with
    no corner given (rows run at their own corners) every row applies. A row without a value fails wherever it is,
    since that is a failed or void simulation. A stretch row gates nothing.
    """
    lines = []
    failed = False
    if not matched:
        return ["verdict: the table holds no row, so nothing was judged"], True
    if exit_status not in (0, 1):
        lines.append(f"verdict: signoff ended with exit status {exit_status}, a crash or an unreadable configuration")
        failed = True

    explained = False
    for row, entry in matched:
        status = entry["Verdict"]
        found = f"{entry['Worst']} {entry['Unit']}".strip() + (f" at {entry['Where']}" if entry["Where"] else "")
        if status == "not measured":
            lines.append(f"verdict: {row.name} has no value: a simulation failed or was voided (see signoff's lines above)")
            failed = explained = True
        elif status != "missed":
            lines.append(f"verdict: {row.name} {status}, {found}")
        elif row.stretch:
            lines.append(f"verdict: {row.name} missed, {found}; a stretch row, printed only")
        elif corner is None or row.applies_at(corner):
            lines.append(f"verdict: {row.name} MISSED, {found} ({row.limit_text()})")
            failed = explained = True
        else:
            only = ", ".join(row.corners)
            lines.append(f"verdict: {row.name} missed at {corner}, {found}; it is set for {only} only ({row.reason})")
            explained = True

    if exit_status == 1 and not explained:
        lines.append("verdict: signoff exited 1 with every row met, so a run outside the rows failed")
        failed = True
    where = f"at {corner}" if corner else "at the rows' own corners"
    lines.append(f"verdict: {where}, " + ("FAILED" if failed else "every row that applies is met"))
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a signoff sim run at one corner from its spec/table.md.")
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--config", required=True, help="the configuration that the run used")
    parser.add_argument("--corner", help="the corner that the run was forced to (signoff sim --corner)")
    parser.add_argument("--exit-status", type=int, required=True, help="signoff's exit status")
    args = parser.parse_args(argv)
    try:
        matched = match_rows(read_table(args.table), read_rows(args.config))
    except RecordError as error:
        print(f"verdict: error: {error}", file=sys.stderr)
        return 1
    lines, failed = judge(matched, args.corner, args.exit_status)
    print("\n".join(lines))
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
