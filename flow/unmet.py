"""Prints the one list of unmet items: every id of the brief's item list with what exists for it.

A binding row leaves the list when the specification marks it met (from then on its miss fails CI; it is
printed under the met rows); a stretch row leaves it once measured (it is printed under the measured
stretch rows, with its figures); any other id (a part, invariant, view or fault) leaves it
when its status begins with "built:", and is then printed under the built items. Not-applicable ids are printed after the list with
their reason and are not unmet. An id of the item list that the specification does not carry is an
error: the list is never printed short.
"""
import argparse
import sys

from flow.spec import SpecError, item_ids, load_items, load_spec


BUILT = "built:"


def unmet_lines(spec: dict, items: dict, built: list | None = None,
                met: list | None = None, measured: list | None = None) -> tuple[list[str], list[str]]:
    """(unmet, not applicable) lines; the built ids' lines go into `built`, the met binding rows' lines
    (their miss fails CI) into `met` and the measured stretch rows' lines (printed, gating nothing) into
    `measured` when lists are given."""
    status = spec["status"]
    unmet, na = [], []
    missing = [i for i in item_ids(items) if i not in status]
    if missing:
        raise SpecError("the specification carries no status for: " + ", ".join(missing))
    for iid in item_ids(items):
        if iid in spec["binding"] and spec["binding"][iid].get("met") is True:
            if met is not None:
                met.append(f"{iid}  {status[iid]}")
            continue
        if iid in spec["stretch"] and spec["stretch"][iid].get("measured") is True:
            if measured is not None:
                measured.append(f"{iid}  {status[iid]}")
            continue
        if iid not in spec["binding"] and iid not in spec["stretch"] and status[iid].startswith(BUILT):
            if built is not None:
                built.append(f"{iid}  {status[iid]}")
            continue
        unmet.append(f"{iid}  {status[iid]}")
    for entry in items["not_applicable"]:
        iid = entry["id"]
        if iid not in spec["not_applicable"]:
            raise SpecError(f"the specification carries no reason for not-applicable id {iid}")
        na.append(f"{iid}  not applicable: {spec['not_applicable'][iid]}")
    return unmet, na


def main(argv=None) -> int:
    argparse.ArgumentParser(prog="python3 -m flow.unmet", description="the one list of unmet items (make unmet), "
                            "then the met, measured, built and not-applicable ids").parse_args(argv)
    try:
        built: list[str] = []
        met: list[str] = []
        measured: list[str] = []
        unmet, na = unmet_lines(load_spec(), load_items(), built, met, measured)
    except SpecError as e:
        print(f"unmet list: ERROR: {e}", file=sys.stderr)
        return 2
    for title, lines in (("unmet items", unmet), ("binding rows met (a miss fails CI)", met),
                         ("stretch rows measured (printed, gating nothing)", measured),
                         ("built (not unmet)", built), ("not applicable", na)):
        print(f"=== {title}: {len(lines)} ===")
        for line in lines:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
