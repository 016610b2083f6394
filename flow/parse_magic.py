#!/usr/bin/env python3
"""Reads the report that signoff/magic_drc.sh writes and returns the DRC counts.

Report format (tab-separated fields, one item per line, in this order):
    magic-drc-report<TAB>1
    input<TAB><path>
    top<TAB><cell>
    style<TAB>drc(full)
    total<TAB><integer>
    rule<TAB><integer><TAB><message>        (zero or more)
    end<TAB>magic-drc-report

parse_magic(path) returns {"total": int, "rules": {message: count}, "top": str, "input": str,
"style": str, "clean": bool} and raises MagicReportError on a missing file, a missing or
misplaced line, an unknown line, a non-integer or negative count, a style other than drc(full),
a total that disagrees with the rule lines, or a report without its end line.

Command line: python3 flow/parse_magic.py REPORT [--top CELL]
prints the dict as JSON; exit 0 when clean, 1 when errors were found, 2 when unreadable.
"""
import argparse
import json
import sys

HEADER = "magic-drc-report\t1"
END = "end\tmagic-drc-report"


class MagicReportError(Exception):
    """The Magic DRC report cannot be read as a complete report."""


def _int(text, where):
    try:
        value = int(text, 10)
    except ValueError:
        raise MagicReportError(f"{where}: count {text!r} is not an integer") from None
    if value < 0 or text.strip() != text or text.startswith("+"):
        raise MagicReportError(f"{where}: count {text!r} is not a non-negative integer")
    return value


def parse_magic(path, top=None):
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise MagicReportError(f"cannot read Magic DRC report {path}: {e}") from None
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise MagicReportError(f"{path}: empty report")
    if lines[0] != HEADER:
        raise MagicReportError(f"{path}:1: not a Magic DRC report header: {lines[0]!r}")
    if lines[-1] != END:
        raise MagicReportError(f"{path}: no end line (truncated report)")
    if lines.count(END) != 1:
        raise MagicReportError(f"{path}: more than one end line")
    fields = {}
    rules = {}
    order = ["input", "top", "style", "total"]
    for n, line in enumerate(lines[1:-1], start=2):
        where = f"{path}:{n}"
        parts = line.split("\t")
        key = parts[0]
        if key in order:
            if len(parts) != 2 or not parts[1]:
                raise MagicReportError(f"{where}: malformed line {line!r}")
            expected = order[len(fields)] if len(fields) < len(order) else None
            if key != expected:
                raise MagicReportError(f"{where}: line {key!r} out of order")
            fields[key] = parts[1]
        elif key == "rule":
            if len(fields) != len(order):
                raise MagicReportError(f"{where}: rule line before the total line")
            if len(parts) != 3 or not parts[2].strip():
                raise MagicReportError(f"{where}: malformed rule line {line!r}")
            count = _int(parts[1], where)
            if count == 0:
                raise MagicReportError(f"{where}: rule line with a zero count")
            if parts[2] in rules:
                raise MagicReportError(f"{where}: rule {parts[2]!r} listed twice")
            rules[parts[2]] = count
        else:
            raise MagicReportError(f"{where}: unrecognised line {line!r}")
    if len(fields) != len(order):
        missing = [k for k in order if k not in fields]
        raise MagicReportError(f"{path}: missing lines {missing}")
    total = _int(fields["total"], f"{path}: total")
    if fields["style"] != "drc(full)":
        raise MagicReportError(f"{path}: DRC style {fields['style']!r}, not drc(full)")
    if top is not None and fields["top"] != top:
        raise MagicReportError(f"{path}: top cell {fields['top']!r}, expected {top!r}")
    if (total == 0) != (not rules):
        raise MagicReportError(f"{path}: total {total} disagrees with {len(rules)} rule lines")
    return {"total": total, "rules": rules, "top": fields["top"], "input": fields["input"],
            "style": fields["style"], "clean": total == 0}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Read a Magic DRC report of signoff/magic_drc.sh")
    ap.add_argument("report")
    ap.add_argument("--top", default=None, help="expected top cell")
    args = ap.parse_args(argv)
    try:
        result = parse_magic(args.report, top=args.top)
    except MagicReportError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(json.dumps(result, indent=1, sort_keys=True))
    return 0 if result["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
