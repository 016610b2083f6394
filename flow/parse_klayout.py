#!/usr/bin/env python3
"""Reads the KLayout DRC results of signoff/klayout_drc.sh (sky130A_mr.drc): the .lyrdb report
and the run log. Returns the violation counts and proves that every requested rule group ran.

parse_klayout(report, log, groups=DEFAULT_GROUPS, top=None) returns
    {"total": int, "items": int, "rules": {category: count}, "groups": [...], "top": str,
     "categories": int, "clean": bool}
where a count is the sum of the items' multiplicities. It raises KlayoutReportError on a
missing or unreadable file, a report that is not complete XML, an unknown element, an item of an
unknown category, a non-integer multiplicity, a log that does not end the way a finished run
ends, an error in the log, a requested group without its evidence, or evidence of a group that
was not requested.

Evidence of each rule group (the deck prints section names for some groups; every `output`
of a group that ran adds its category to the report, with or without items):
    feol          log "FEOL section"; categories difftap.1 poly.1a licon.1 nsdm.1 lvtn.1a
    beol          log "BEOL section"; categories li.1 ct.2 m1.1 via.1a m2.1 via2.1a m3.1 via3.1
                  m4.1 via4.1 m5.1
    offgrid       log "OFFGRID-ANGLES section"; categories diff_OFFGRID poly_OFFGRID m1_OFFGRID
                  m3_OFFGRID
    floating_met  categories m1.x m2.x m3.x m4.x m5.x (the deck logs nothing for this group)
    sram_included log line "nwell.6 | ..." of the cell exclusion list without "sram" (the deck's
                  name-based exclusion of SRAM macros is off, so no cell is exempt)
    seal          categories ct.3 via.3 (seal-ring rules; never requested for a block)

Command line: python3 flow/parse_klayout.py REPORT.lyrdb LOG [--top CELL] [--groups a,b,...]
prints the dict as JSON; exit 0 when clean, 1 when violations were found, 2 when unreadable.
"""
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ET

DEFAULT_GROUPS = ("feol", "beol", "offgrid", "floating_met", "sram_included")

EVIDENCE = {
    "feol": (["FEOL section"], ["difftap.1", "poly.1a", "licon.1", "nsdm.1", "lvtn.1a"]),
    "beol": (["BEOL section"], ["li.1", "ct.2", "m1.1", "via.1a", "m2.1", "via2.1a", "m3.1",
                                "via3.1", "m4.1", "via4.1", "m5.1"]),
    "offgrid": (["OFFGRID-ANGLES section"],
                ["diff_OFFGRID", "poly_OFFGRID", "m1_OFFGRID", "m3_OFFGRID"]),
    "floating_met": ([], ["m1.x", "m2.x", "m3.x", "m4.x", "m5.x"]),
    "sram_included": ([], []),
    "seal": ([], ["ct.3", "via.3"]),
}

ITEM_CHILDREN = {"tags", "category", "cell", "visited", "multiplicity", "comment", "image",
                 "values"}
ROOT_CHILDREN = {"description", "original-file", "generator", "top-cell", "tags", "categories",
                 "cells", "items"}


class KlayoutReportError(Exception):
    """The KLayout DRC results cannot be read as a complete run of the requested groups."""


def _read(path, what):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise KlayoutReportError(f"cannot read KLayout {what} {path}: {e}") from None


def _parse_int(text, where):
    text = (text or "").strip()
    if not re.fullmatch(r"[0-9]+", text):
        raise KlayoutReportError(f"{where}: {text!r} is not a non-negative integer")
    return int(text)


def parse_lyrdb(path):
    """Returns (top cell, generator, {category: count}, item count)."""
    text = _read(path, "report")
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise KlayoutReportError(f"{path}: not a complete XML report ({e})") from None
    if root.tag != "report-database":
        raise KlayoutReportError(f"{path}: root element {root.tag!r}, not report-database")
    for child in root:
        if child.tag not in ROOT_CHILDREN:
            raise KlayoutReportError(f"{path}: unrecognised element {child.tag!r}")
    top = (root.findtext("top-cell") or "").strip()
    generator = (root.findtext("generator") or "").strip()
    cats_el = root.find("categories")
    items_el = root.find("items")
    if cats_el is None or items_el is None:
        raise KlayoutReportError(f"{path}: no categories or no items section")
    counts = {}
    for cat in cats_el:
        if cat.tag != "category":
            raise KlayoutReportError(f"{path}: unrecognised element {cat.tag!r} in categories")
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise KlayoutReportError(f"{path}: category without a name")
        sub = cat.find("categories")
        if sub is not None and len(sub):
            raise KlayoutReportError(f"{path}: category {name!r} has sub-categories")
        if name in counts:
            raise KlayoutReportError(f"{path}: category {name!r} listed twice")
        counts[name] = 0
    nitems = 0
    for n, item in enumerate(items_el, start=1):
        where = f"{path}: item {n}"
        if item.tag != "item":
            raise KlayoutReportError(f"{path}: unrecognised element {item.tag!r} in items")
        for child in item:
            if child.tag not in ITEM_CHILDREN:
                raise KlayoutReportError(f"{where}: unrecognised element {child.tag!r}")
        cat = (item.findtext("category") or "").strip()
        if len(cat) >= 2 and cat[0] == cat[-1] == "'":
            cat = cat[1:-1]
        if cat not in counts:
            raise KlayoutReportError(f"{where}: unknown category {cat!r}")
        mult_el = item.find("multiplicity")
        mult = 1 if mult_el is None else _parse_int(mult_el.text, f"{where} multiplicity")
        if mult < 1:
            raise KlayoutReportError(f"{where}: multiplicity {mult}")
        counts[cat] += mult
        nitems += 1
    return top, generator, counts, nitems


def check_log(path):
    """Returns the log's lines after checking that the run finished without an error."""
    lines = _read(path, "log").splitlines()
    body = [line.rstrip() for line in lines if line.strip()]
    if not body:
        raise KlayoutReportError(f"{path}: empty log")
    for line in body:
        if line.startswith("ERROR") or "RuntimeError" in line:
            raise KlayoutReportError(f"{path}: error in the run: {line.strip()}")
    if not re.fullmatch(r"release \S+", body[-1].strip()):
        raise KlayoutReportError(f"{path}: log does not end with the deck's release line "
                                 "(run unfinished or log truncated)")
    if not any(line.startswith("Writing report database:") for line in body):
        raise KlayoutReportError(f"{path}: the log shows no report written")
    if "DRC section" not in (line.strip() for line in body):
        raise KlayoutReportError(f"{path}: the log shows no DRC section")
    return [line.strip() for line in body]


def _sram_included(log_lines, path):
    rows = [line for line in log_lines if re.match(r"nwell\.6\s*\|", line)]
    if len(rows) != 1:
        raise KlayoutReportError(f"{path}: no cell exclusion list in the log")
    return "sram" not in rows[0]


def _group_ran(group, log_lines, counts, log_path):
    if group == "sram_included":
        return _sram_included(log_lines, log_path)
    markers, cats = EVIDENCE[group]
    return (all(m in log_lines for m in markers) and all(c in counts for c in cats))


def _group_absent(group, log_lines, counts, log_path):
    if group == "sram_included":
        return not _sram_included(log_lines, log_path)
    markers, cats = EVIDENCE[group]
    return not any(m in log_lines for m in markers) and not any(c in counts for c in cats)


def parse_klayout(report, log, groups=DEFAULT_GROUPS, top=None):
    groups = tuple(groups)
    unknown = [g for g in groups if g not in EVIDENCE]
    if unknown:
        raise KlayoutReportError(f"unknown rule groups {unknown}")
    rtop, generator, counts, nitems = parse_lyrdb(report)
    if "sky130A_mr.drc" not in generator:
        raise KlayoutReportError(f"{report}: generated by {generator!r}, not sky130A_mr.drc")
    if top is not None and rtop != top:
        raise KlayoutReportError(f"{report}: top cell {rtop!r}, expected {top!r}")
    log_lines = check_log(log)
    for g in groups:
        if not _group_ran(g, log_lines, counts, log):
            raise KlayoutReportError(f"rule group {g!r} was requested but its evidence is "
                                     f"missing from {log} / {report}: the group did not run")
    for g in EVIDENCE:
        if g not in groups and not _group_absent(g, log_lines, counts, log):
            raise KlayoutReportError(f"rule group {g!r} ran but was not requested")
    rules = {k: v for k, v in counts.items() if v}
    total = sum(rules.values())
    return {"total": total, "items": nitems, "rules": rules, "groups": list(groups),
            "top": rtop, "categories": len(counts), "clean": total == 0}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Read KLayout DRC results of signoff/klayout_drc.sh")
    ap.add_argument("report")
    ap.add_argument("log")
    ap.add_argument("--top", default=None, help="expected top cell")
    ap.add_argument("--groups", default=",".join(DEFAULT_GROUPS),
                    help="comma-separated rule groups that must have run")
    args = ap.parse_args(argv)
    groups = [g for g in args.groups.split(",") if g]
    try:
        result = parse_klayout(args.report, args.log, groups=groups, top=args.top)
    except KlayoutReportError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(json.dumps(result, indent=1, sort_keys=True))
    return 0 if result["clean"] else 1


if __name__ == "__main__":
    sys.exit(main())
