#!/usr/bin/env python3
"""The project's one parser of netgen LVS results (Netgen 1.5.x batch `lvs` with `-json`).

A comparison passes only if all of these hold:
  1. the last `Final result:` of the report is `Circuits match uniquely.`;
  2. the report has no `Property errors were found`, no `with property errors`, no
     `The following cells had property errors:` and no `failed pin matching`;
  3. no comparison in the report says `Netlists do not match.`, lists net or device mismatches, or marks
     a row of a pin or summary table `**Mismatch**`;
  4. every JSON entry has empty `badnets` and `badelements` and no `properties` (property mismatches);
  5. the netgen log has no `Error in SPICE file include`, and every undefined subcircuit and black box
     (log or report) is a device of the kit, as listed in the kit's netgen setup file; nor does the
     log hold `Cannot compare`, `Cannot find cell`, `No such file` or a line starting `Error`;
  6. the top subcircuit's port list in the layout netlist equals the schematic's, in order. Netgen
     matches top-level pins by name, so a swap in the top `.subckt` line passes netgen; this check
     catches it;
  7. no subcircuit of either netlist has a dangling net: a net that is not one of its ports and reaches
     one terminal of one device or instance only. Netgen's parallel merge (the kit's set-up merges
     parallel MOS whatever their W and L) hides one: in the array's dummy cell, M1 and M2 both lie
     between its cs node and vss with their gates on vss; with M1's drain moved from cs to a new net, cs
     and the new net each reach one device, netgen takes both devices as parallel between vss and an
     unconnected node, merges them as it merges the layout's pair, and prints a unique match
     (`dangling_nets`).

`NetgenParseError` is raised (exit status 2) when an input is missing or empty, when the report has no
`Final result:` or ends inside a table, when a report line fits none of the forms below, when the JSON
is missing, not JSON, or has no entry for the top cell, or when the log does not show both netlists read.
A verdict of fail gives exit status 1; a pass 0.

From Python: `judge(report, layout, schematic, top)` (the JSON and log beside the report as
signoff/lvs.sh names them) returns {"pass": bool, "reasons": [...], "facts": {...}}.

Usage:
  parse_netgen.py --report R.txt --json R.json --log R.netgen.log --layout L.spice \
      --schematic S.spice --top CELL --setup sky130A_setup.tcl
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class NetgenParseError(Exception):
    """An input is missing, truncated or holds a line this parser does not know."""


# ---------------------------------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------------------------------

def kit_devices(setup_text: str) -> set[str]:
    """Names appended to `devices` in the kit's netgen setup file (the kit's primitive devices)."""
    names: set[str] = set()
    for line in setup_text.splitlines():
        m = re.match(r"\s*lappend\s+devices\s+(.+?)\s*$", line)
        if m:
            names.update(m.group(1).split())
    if not names:
        raise NetgenParseError("no `lappend devices` entries in the netgen setup file")
    return names


# ---------------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------------

FINAL_RESULTS_PASS = {"Circuits match uniquely."}
FINAL_RESULTS_FAIL = {
    "Circuits match correctly.",            # match with unresolved symmetries
    "Netlists do not match.",
    "Top level cell failed pin matching.",
    "Circuits do not match.",
}

_HEADER = re.compile(r"^Circuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$")
_DASHES = re.compile(r"^-{20,}$")
_SEPARATOR = re.compile(r"^-+\|-+$")

_FINAL_TEXT = re.compile(r"^(Circuits match uniquely\.|Circuits match correctly\.|Netlists do not match\.|"
                         r"Top level cell failed pin matching\.|Circuits do not match\.)$")

# Lines outside tables: (name, pattern). Anything else raises NetgenParseError.
_LINES = [
    ("blank", re.compile(r"^$")),
    ("dot", re.compile(r"^\.$")),
    ("blackbox_pair", re.compile(r"^Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes\.$")),
    ("blackbox_side", re.compile(r"^Circuit [12] cell (\S+) is a black box; will not flatten Circuit [12]$")),
    ("blackbox_one", re.compile(r"^Warning: Equate pins:\s+cell (\S+) is a placeholder, treated as a black box\.$")),
    ("pins_title", re.compile(r"^Subcircuit pins:$")),
    ("summary_title", re.compile(r"^Subcircuit summary:$")),
    ("net_mismatch_title", re.compile(r"^NET mismatches: Class fragments follow \(with fanout counts\):$")),
    ("dev_mismatch_title", re.compile(r"^DEVICE mismatches: Class fragments follow \(with node fanout counts\):$")),
    ("pins_equivalent", re.compile(r"^Cell pin lists are equivalent\.$")),
    ("pins_altered", re.compile(r"^Cell pin lists for (\S+) and (\S+) altered to match\.$")),
    ("classes_equivalent", re.compile(r"^Device classes (\S+) and (\S+) are equivalent\.$")),
    ("classes_not_equivalent", re.compile(r"^Device classes (\S+) and (\S+) are not equivalent\.$")),
    ("resolving", re.compile(r"^Resolving symmetries by (property value|pin name|net name)\.$")),
    ("match_unique", re.compile(r"^Netlists match uniquely\.$")),
    ("match_unique_prop", re.compile(r"^Netlists match uniquely with property errors\.$")),
    ("match_unique_port", re.compile(r"^Netlists match uniquely with port errors\.$")),
    ("disconnected_node", re.compile(r"^Cell (\S+) \(\d\) disconnected node: (\S+)$")),
    ("match_sym", re.compile(r"^Netlists match with (\d+) symmetr(?:y|ies)\.$")),
    ("match_sym_prop", re.compile(r"^Netlists match with (\d+) symmetr(?:y|ies) with property errors\.$")),
    ("no_match", re.compile(r"^Netlists do not match\.$")),
    ("port_ambiguous", re.compile(r"^Port matching may fail to disambiguate symmetries\.$")),
    ("flatten_nonmatched", re.compile(r"^\s*Flattening non-matched subcircuits (\S+) (\S+)$")),
    ("flatten_unmatched", re.compile(r"^Flattening unmatched subcell (\S+) in circuit (.+) \((\d+) instances?\)$")),
    ("flatten_instances", re.compile(r"^Flattening instances of (\S+) in cell (\S+) makes a better match$")),
    ("no_matching_cell", re.compile(r"^Cell (\S+) \(\d\) has no matching cell in the other circuit\.?$")),
    ("merged", re.compile(r"^Class (\S+) \((\d+)\):\s+Merged (\d+) (parallel|series) devices?\.$")),
    ("removed_dummies", re.compile(r"^Class (\S+) \((\d+)\):\s+Removed (\d+) dummy devices?\.$")),
    ("final", re.compile(r"^Final result:\s*(.*)$")),
    ("final_text", _FINAL_TEXT),
    ("property_errors_found", re.compile(r"^Property errors were found\.$")),
    ("property_cells_title", re.compile(r"^The following cells had property errors:$")),
    ("property_cell", re.compile(r"^ (\S+)$")),
    ("prop_pair", re.compile(r"^(\S+) vs\. (\S+):$")),
    ("prop_value", re.compile(r"^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=([^,]+), cutoff=([^)]+)\)$")),
    ("prop_missing", re.compile(r"^Property (\S+) in circuit([12]) has no matching property in circuit([12])$")),
    ("prop_count", re.compile(r"^There (?:were|was) (\d+) property errors?\.?$")),
]


@dataclass
class Report:
    final_results: list[str] = field(default_factory=list)
    compared: list[tuple[str, str]] = field(default_factory=list)
    outcomes: list[tuple[str, str]] = field(default_factory=list)  # (cell, outcome line)
    blackboxes: set[str] = field(default_factory=set)
    property_lines: list[str] = field(default_factory=list)
    property_cells: list[str] = field(default_factory=list)
    property_errors_found: bool = False
    failed_pin_matching: bool = False
    disconnected: list[str] = field(default_factory=list)           # "cell: node" of each disconnected node
    mismatch_rows: list[str] = field(default_factory=list)
    mismatch_tables: list[str] = field(default_factory=list)
    not_equivalent: list[str] = field(default_factory=list)
    pin_tables: dict = field(default_factory=dict)   # cell of circuit 1 -> [(left, right)] rows


def _read_table(lines: list[str], i: int, kind: str, rep: Report) -> int:
    """Read the table whose header is lines[i]; return the index after its closing dash line."""
    m = _HEADER.match(lines[i])
    if not m:
        raise NetgenParseError(f"report line {i + 1}: expected a `Circuit 1: ... |Circuit 2: ...` header "
                               f"after the {kind} title, got {lines[i]!r}")
    cell1, cell2 = m.group(1), m.group(2)
    bar = lines[i].index("|")
    i += 1
    if i < len(lines) and _SEPARATOR.match(lines[i].rstrip()) and lines[i].index("|") == bar:
        i += 1
    elif i + 1 < len(lines) and lines[i].strip() == "" and _DASHES.match(lines[i + 1].rstrip()):
        i += 2
    else:
        raise NetgenParseError(f"report line {i + 1}: table of {cell1} has no separator line")
    while True:
        if i >= len(lines):
            raise NetgenParseError(f"report ends inside the {kind} table of {cell1}")
        row = lines[i].rstrip("\n")
        if _DASHES.match(row.rstrip()):
            # Mismatch listings come in groups: dashes, a blank line, dashes, then the next group.
            if (kind.endswith("mismatch") and i + 2 < len(lines) and lines[i + 1].strip() == ""
                    and _DASHES.match(lines[i + 2].rstrip())):
                i += 3
                continue
            return i + 1
        if len(row) <= bar or row[bar] != "|":
            # Netgen ends some pin tables without a closing dash line: the table then ends at the
            # next line of a known form. Any other line here is garbled.
            if kind == "pins" and row.strip() and any(p.match(row.rstrip()) for _, p in _LINES):
                return i
            raise NetgenParseError(f"report line {i + 1}: garbled row in the {kind} table of {cell1}: {row!r}")
        left, right = row[:bar].strip(), row[bar + 1:].strip()
        if kind == "pins":
            rep.pin_tables.setdefault(cell1, []).append((left, right))
        if "**Mismatch**" in row or "**Mi" in row:
            rep.mismatch_rows.append(f"{kind} table of {cell1}: {left} | {right}")
        elif kind == "pins" and any(s in left or s in right for s in ("(no matching pin", "(no pin")):
            rep.mismatch_rows.append(f"pin table of {cell1}: {left} | {right}")
        i += 1


def parse_report(text: str) -> Report:
    """Read every line of a netgen LVS report; raise NetgenParseError on a line of no known form."""
    if not text.strip():
        raise NetgenParseError("report is empty")
    lines = text.splitlines()
    rep = Report()
    current_cell = None
    pending_final = False
    in_property_cells = False
    i = 0
    while i < len(lines):
        line = lines[i].rstrip()
        if "failed pin matching" in line:
            rep.failed_pin_matching = True
        kind = None
        m = None
        for name, pat in _LINES:
            m = pat.match(line)
            if m:
                kind = name
                break
        if kind is None:
            raise NetgenParseError(f"report line {i + 1} is of no known form: {line!r}")
        if kind != "property_cell" and kind != "blank":
            in_property_cells = False
        if pending_final and kind != "blank":
            if not _FINAL_TEXT.match(line):
                raise NetgenParseError(f"report line {i + 1}: `Final result:` is followed by {line!r}")
            rep.final_results.append(line)
            pending_final = False
            i += 1
            continue
        if kind == "final_text":
            # A result line outside a `Final result:` section (netgen repeats it only there).
            raise NetgenParseError(f"report line {i + 1}: result line outside a `Final result:` section: {line!r}")
        if kind in ("pins_title", "summary_title", "net_mismatch_title", "dev_mismatch_title"):
            tkind = {"pins_title": "pins", "summary_title": "summary",
                     "net_mismatch_title": "net mismatch", "dev_mismatch_title": "device mismatch"}[kind]
            if i + 1 >= len(lines):
                raise NetgenParseError(f"report ends after the title {line!r}")
            hm = _HEADER.match(lines[i + 1])
            if hm and tkind == "summary":
                current_cell = hm.group(1)
                rep.compared.append((hm.group(1), hm.group(2)))
            if tkind in ("net mismatch", "device mismatch"):
                rep.mismatch_tables.append(f"{tkind} in {current_cell}")
            i = _read_table(lines, i + 1, tkind, rep)
            continue
        if kind in ("blackbox_pair",):
            rep.blackboxes.update([m.group(1), m.group(2)])
        elif kind in ("blackbox_one", "blackbox_side"):
            rep.blackboxes.add(m.group(1))
        elif kind in ("match_unique", "match_sym", "no_match", "match_unique_prop", "match_sym_prop",
                      "match_unique_port"):
            rep.outcomes.append((current_cell or "?", line))
        elif kind == "disconnected_node":
            if f"{m.group(1)}: {m.group(2)}" not in rep.disconnected:
                rep.disconnected.append(f"{m.group(1)}: {m.group(2)}")
        elif kind == "classes_not_equivalent":
            rep.not_equivalent.append(line)
        elif kind == "final":
            rest = m.group(1).strip()
            if rest:
                if not _FINAL_TEXT.match(rest):
                    raise NetgenParseError(f"report line {i + 1}: unknown final result {rest!r}")
                rep.final_results.append(rest)
            else:
                pending_final = True
        elif kind == "property_errors_found":
            rep.property_errors_found = True
        elif kind == "property_cells_title":
            rep.property_errors_found = True
            in_property_cells = True
        elif kind == "property_cell":
            if not in_property_cells:
                raise NetgenParseError(f"report line {i + 1} is of no known form: {line!r}")
            rep.property_cells.append(m.group(1))
        elif kind in ("prop_pair", "prop_value", "prop_missing", "prop_count"):
            rep.property_lines.append(line.strip())
        i += 1
    if pending_final:
        raise NetgenParseError("report ends after `Final result:` with no result")
    if not rep.final_results:
        raise NetgenParseError("report has no `Final result:` line (missing or truncated)")
    return rep


# ---------------------------------------------------------------------------------------------------
# JSON
# ---------------------------------------------------------------------------------------------------

@dataclass
class JsonFacts:
    cells: list[tuple[str, str]]
    bad: list[str]


def parse_json(text: str, top: str) -> JsonFacts:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise NetgenParseError(f"JSON output does not parse: {e}") from None
    if not isinstance(data, list) or not data:
        raise NetgenParseError("JSON output is not a non-empty list of comparisons")
    cells: list[tuple[str, str]] = []
    bad: list[str] = []
    for k, entry in enumerate(data):
        if not isinstance(entry, dict):
            raise NetgenParseError(f"JSON entry {k} is not an object")
        if "name" not in entry:
            if set(entry) - {"pins"}:
                raise NetgenParseError(f"JSON entry {k} has no name but keys {sorted(entry)}")
            continue
        name = entry["name"]
        if not (isinstance(name, list) and len(name) == 2 and all(isinstance(n, str) for n in name)):
            raise NetgenParseError(f"JSON entry {k}: name is not a pair of strings: {name!r}")
        for key in ("badnets", "badelements"):
            if key not in entry:
                raise NetgenParseError(f"JSON entry {k} ({name[0]}) has no {key}")
            if not isinstance(entry[key], list):
                raise NetgenParseError(f"JSON entry {k} ({name[0]}): {key} is not a list")
            if entry[key]:
                bad.append(f"{name[0]}: {len(entry[key])} {key} group(s)")
        if entry.get("properties"):
            bad.append(f"{name[0]}: property mismatches {json.dumps(entry['properties'])[:300]}")
        cells.append((name[0], name[1]))
    if not any(c1.lower() == top.lower() and c2.lower() == top.lower() for c1, c2 in cells):
        raise NetgenParseError(f"JSON output has no comparison of the top cell {top}")
    return JsonFacts(cells=cells, bad=bad)


# ---------------------------------------------------------------------------------------------------
# netgen log (standard output of the run)
# ---------------------------------------------------------------------------------------------------

@dataclass
class LogFacts:
    undefined: list[str]
    include_errors: list[str]
    fatal: list[str]


def parse_log(text: str) -> LogFacts:
    if not text.strip():
        raise NetgenParseError("netgen log is empty")
    lines = text.splitlines()
    reads = [ln for ln in lines if ln.startswith("Reading netlist file ")]
    if len(reads) < 2:
        raise NetgenParseError(f"netgen log shows {len(reads)} netlist(s) read, expected 2")
    if not any(ln.strip() == "LVS Done." for ln in lines):
        raise NetgenParseError("netgen log has no `LVS Done.` (run stopped early)")
    undefined, include_errors, fatal = [], [], []
    for ln in lines:
        m = re.match(r"^Call to undefined subcircuit (\S+)", ln)
        if m:
            undefined.append(m.group(1))
        if "Error in SPICE file include" in ln:
            include_errors.append(ln.strip())
        elif ("Cannot compare" in ln or "Cannot find cell" in ln or "No such file" in ln
              or re.match(r"^Error\b", ln)):
            fatal.append(ln.strip())
    return LogFacts(undefined=undefined, include_errors=include_errors, fatal=fatal)


# ---------------------------------------------------------------------------------------------------
# Top-level port order from the SPICE netlists
# ---------------------------------------------------------------------------------------------------

def _logical(spice_text: str) -> list[str]:
    """The netlist's lines, comments and blank lines dropped, continuation lines joined."""
    out: list[str] = []
    for raw in spice_text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetgenParseError("netlist starts with a continuation line")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def subckt_ports(spice_text: str, cell: str) -> list[str]:
    """Ports of `.subckt cell` in order (continuation lines joined, parameters dropped)."""
    logical = _logical(spice_text)
    found = None
    for ln in logical:
        toks = ln.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1].lower() == cell.lower():
            if found is not None:
                raise NetgenParseError(f"two .subckt {cell} definitions")
            found = [t for t in toks[2:] if "=" not in t and t.lower() != "params:"]
    if found is None:
        raise NetgenParseError(f"no .subckt {cell} in the netlist")
    if not found:
        raise NetgenParseError(f".subckt {cell} has no ports")
    if len({p.lower() for p in found}) != len(found):
        raise NetgenParseError(f".subckt {cell} lists a port twice: {found}")
    return found


_TWO_TERMINAL = "rcld"     # R, C, L and D lines: two nodes, then a value or model


def dangling_nets(spice_text: str) -> dict[str, list[str]]:
    """{subckt: [nets]} of each subcircuit's nets that are not ports and reach exactly one terminal of one
    device (X or M line: the nodes between its name and its model or subcircuit name; R, C, L, D: its
    first two nodes). A device line with no node, or a subcircuit without .ends, raises
    NetgenParseError."""
    out: dict[str, list[str]] = {}
    cur = None
    for ln in _logical(spice_text):
        toks = ln.split()
        head = toks[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise NetgenParseError(f".subckt {toks[1] if len(toks) > 1 else '?'} inside .subckt {cur[0]}")
            if len(toks) < 2:
                raise NetgenParseError(f"unreadable .subckt line: {ln[:80]}")
            cur = (toks[1], {x.lower() for x in toks[2:] if "=" not in x and x.lower() != "params:"}, {})
            continue
        if head == ".ends":
            if cur is None:
                raise NetgenParseError(".ends outside a .subckt")
            name, ports, count = cur
            bad = sorted(n for n, c in count.items() if c == 1 and n not in ports)
            if bad:
                out[name] = bad
            cur = None
            continue
        if cur is None or head.startswith("."):
            continue
        words = []
        for x in toks:
            if x.lower() == "params:":
                break
            if "=" not in x:
                words.append(x)
        if head[0] in "xm":
            nodes = words[1:-1]
        elif head[0] in _TWO_TERMINAL:
            nodes = words[1:3]
        else:
            raise NetgenParseError(f"device line of an unknown kind in .subckt {cur[0]}: {ln[:80]}")
        if not nodes:
            raise NetgenParseError(f"device line without nodes in .subckt {cur[0]}: {ln[:80]}")
        for n in nodes:
            cur[2][n.lower()] = cur[2].get(n.lower(), 0) + 1
    if cur is not None:
        raise NetgenParseError(f".subckt {cur[0]} has no .ends")
    return out


# ---------------------------------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------------------------------

@dataclass
class Verdict:
    passed: bool
    reasons: list[str]
    facts: dict


def _read(path: str | Path, what: str) -> str:
    p = Path(path)
    if not p.is_file():
        raise NetgenParseError(f"{what} missing: {p}")
    text = p.read_text(errors="replace")
    if not text.strip():
        raise NetgenParseError(f"{what} is empty: {p}")
    return text


def evaluate(report: str, json_path: str, log: str, layout: str, schematic: str, top: str,
             setup: str) -> Verdict:
    kit = kit_devices(_read(setup, "netgen setup file"))
    rep = parse_report(_read(report, "netgen report"))
    js = parse_json(_read(json_path, "netgen JSON output"), top)
    lg = parse_log(_read(log, "netgen log"))
    lay_text, sch_text = _read(layout, "layout netlist"), _read(schematic, "schematic netlist")
    lay_ports = subckt_ports(lay_text, top)
    sch_ports = subckt_ports(sch_text, top)
    dangling = {"layout": dangling_nets(lay_text), "schematic": dangling_nets(sch_text)}
    if not any(c1.lower() == top.lower() for c1, _ in rep.compared):
        raise NetgenParseError(f"report has no comparison summary of the top cell {top}")

    reasons: list[str] = []
    last = rep.final_results[-1]
    if last not in FINAL_RESULTS_PASS:
        reasons.append(f"final result: {last}")
    if rep.property_errors_found:
        cells = f" ({', '.join(rep.property_cells)})" if rep.property_cells else ""
        reasons.append(f"property errors were found{cells}")
    if rep.property_lines:
        reasons.append("property mismatches: " + "; ".join(rep.property_lines[:6]))
    for cell, outcome in rep.outcomes:
        if outcome == "Netlists do not match." or "property errors" in outcome or "port errors" in outcome:
            reasons.append(f"{cell}: {outcome}")
    if rep.failed_pin_matching:
        reasons.append("failed pin matching")
    if rep.disconnected:
        reasons.append("disconnected nodes (a net that reaches no device): " + ", ".join(rep.disconnected))
    if rep.mismatch_tables:
        reasons.append("mismatch listings: " + ", ".join(rep.mismatch_tables))
    if rep.mismatch_rows:
        reasons.append("rows marked mismatch: " + "; ".join(rep.mismatch_rows[:6]))
    if rep.not_equivalent:
        reasons.append("; ".join(rep.not_equivalent))
    if js.bad:
        reasons.append("JSON: " + "; ".join(js.bad))
    if lg.include_errors:
        reasons.append("include errors: " + "; ".join(lg.include_errors))
    if lg.fatal:
        reasons.append("netgen errors: " + "; ".join(lg.fatal[:4]))
    own_undefined = sorted({n for n in lg.undefined if n not in kit})
    if own_undefined:
        reasons.append("undefined subcircuits that are not kit devices (black boxes): " + ", ".join(own_undefined))
    own_bb = sorted({n for n in rep.blackboxes if n not in kit})
    if own_bb:
        reasons.append("black boxes that are not kit devices: " + ", ".join(own_bb))
    if [p.lower() for p in lay_ports] != [p.lower() for p in sch_ports]:
        reasons.append(f"top-level port order differs: layout {' '.join(lay_ports)} | "
                       f"schematic {' '.join(sch_ports)}")
    for side, cells in dangling.items():
        for cell, nets in sorted(cells.items()):
            reasons.append(f"dangling nets in the {side}'s {cell} (one device terminal each, not ports): "
                           + ", ".join(nets))
    _check_top_pin_table(rep, top, lay_ports, sch_ports)
    facts = {
        "dangling_nets": dangling,
        "final_result": last,
        "compared": [c for c, _ in rep.compared],
        "outcomes": rep.outcomes,
        "blackboxes": sorted(rep.blackboxes),
        "layout_ports": lay_ports,
        "schematic_ports": sch_ports,
    }
    return Verdict(passed=not reasons, reasons=reasons, facts=facts)


def _check_top_pin_table(rep: Report, top: str, lay_ports: list[str], sch_ports: list[str]) -> None:
    """The top cell's pin table, when the report has one, must list each port of its side once: a table
    with rows missing (a report cut inside it and joined again) or a port twice is unreadable. A table
    with rows marked as mismatches is judged by those rows instead (the comparison fails)."""
    rows = next((r for c, r in rep.pin_tables.items() if c.lower() == top.lower()), None)
    if rows is None or any(top.lower() in m.lower() for m in rep.mismatch_rows):
        return
    for side, names, ports in (("layout", [a for a, _ in rows], lay_ports),
                               ("schematic", [b for _, b in rows], sch_ports)):
        got = [n.lower() for n in names if n and not n.startswith("(")]
        want = sorted(p.lower() for p in ports)
        if sorted(got) != want:
            missing = sorted(set(want) - set(got))
            extra = sorted({n for n in got if got.count(n) > 1 or n not in want})
            raise NetgenParseError(f"the pin table of {top} lists {len(got)} {side} pins, the {side} netlist "
                                   f"has {len(want)} ports (missing {missing[:6]}, unknown or repeated "
                                   f"{extra[:6]})")


def outputs_of(report: str | Path) -> tuple[Path, Path]:
    """The JSON and log paths that signoff/lvs.sh writes beside REPORT (stem.json, stem.netgen.log)."""
    r = Path(report)
    if not r.suffix:
        raise NetgenParseError(f"report path has no extension: {r}")
    return r.with_suffix(".json"), r.with_suffix(".netgen.log")


def default_setup() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetgenParseError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"


def judge(report: str | Path, layout: str | Path, schematic: str | Path, top: str,
          setup: str | Path | None = None) -> dict:
    """Verdict of one signoff/lvs.sh run as a dict: pass, reasons, facts. Raises NetgenParseError
    when a result cannot be read."""
    js, log = outputs_of(report)
    v = evaluate(str(report), str(js), str(log), str(layout), str(schematic), top,
                 str(setup or default_setup()))
    return {"pass": v.passed, "reasons": v.reasons, "facts": v.facts}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", required=True)
    ap.add_argument("--json", required=True)
    ap.add_argument("--log", required=True)
    ap.add_argument("--layout", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--setup", required=True)
    a = ap.parse_args(argv)
    try:
        v = evaluate(a.report, a.json, a.log, a.layout, a.schematic, a.top, a.setup)
    except NetgenParseError as e:
        print(f"parse_netgen: ERROR: {e}")
        return 2
    for cell, outcome in v.facts["outcomes"]:
        print(f"parse_netgen: {cell}: {outcome}")
    print(f"parse_netgen: final result: {v.facts['final_result']}")
    print(f"parse_netgen: top ports (layout): {' '.join(v.facts['layout_ports'])}")
    if v.passed:
        print(f"parse_netgen: PASS {a.top}")
        return 0
    for r in v.reasons:
        print(f"parse_netgen: reason: {r}")
    print(f"parse_netgen: FAIL {a.top}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
