"""Judges the specification table's binding rows that are a largest magnitude over samples and corners
(row.dnl, row.inl): the limit, the corners and the sample count all come from spec/inscram.yaml.

    judge_max_abs(row_id, per_corner, spec) -> RowVerdict

`per_corner` maps each corner to a list of (value, code, seed) entries, one per sample (the signed value
of largest magnitude of that sample, and where it is). The row passes when every corner the
specification names for the row is present with exactly the specification's count of samples, no
corner outside that list is present, every corner ran the same seeds (the same dice), and every |value| is at most the limit. The worst entry (largest
|value|, the first of equals) is reported per corner and over all corners.
"""
import math
from dataclasses import dataclass, field


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Entry:
    value: float
    code: int
    seed: int
    corner: str = ""


@dataclass
class RowVerdict:
    row: str
    limit: float
    ok: bool
    worst: dict = field(default_factory=dict)     # corner -> Entry, plus "all"
    problems: list = field(default_factory=list)
    met: bool = False                             # the specification marks the row met

    def lines(self) -> list[str]:
        out = []
        for corner, e in self.worst.items():
            if corner == "all":
                state = "PASS" if self.ok else "FAIL"
            else:
                state = "PASS" if abs(e.value) <= self.limit else "FAIL"
            out.append(f"{self.row:<8} {corner:<4}  {e.value:+9.4f} LSB   code {e.code:>2} seed {e.seed:>4} {e.corner:<3}"
                       f"  |x| <= {self.limit:g}  {state}")
        out += [f"{self.row:<8} problem: {p}" for p in self.problems]
        return out

    @property
    def bad(self) -> set:
        return {c for c, e in self.worst.items() if c != "all" and abs(e.value) > self.limit}


def row_spec(spec: dict, row_id: str) -> tuple[float, list[str], int]:
    """(limit, corners, samples) of a max-abs row, from the specification."""
    try:
        row = spec["binding"][row_id]
        limit = float(row["limit"]["max_abs_lsb"])
        samples = int(row["limit"]["samples"])
        corners = list(spec["corners"][row_id]["mos"])
    except (KeyError, TypeError, ValueError) as e:
        raise RowError(f"the specification has no complete max-abs row {row_id}: {e}") from e
    if sorted(corners) != sorted(row["limit"]["corners"]):
        raise RowError(f"{row_id}: the row's corners {row['limit']['corners']} differ from corners.{row_id}")
    return limit, corners, samples


def worst_entry(entries) -> Entry:
    """The entry of largest |value| (the first of equals); an empty list or a non-finite value raises."""
    entries = list(entries)
    if not entries:
        raise RowError("no entries")
    for e in entries:
        if not isinstance(e.value, (int, float)) or not math.isfinite(e.value):
            raise RowError(f"not a finite value: {e!r}")
    best = entries[0]
    for e in entries[1:]:
        if abs(e.value) > abs(best.value):
            best = e
    return best


def judge_max_abs(row_id: str, per_corner: dict, spec: dict) -> RowVerdict:
    limit, corners, samples = row_spec(spec, row_id)
    v = RowVerdict(row_id, limit, ok=True, met=spec["binding"][row_id].get("met") is True)
    for c in per_corner:
        if c not in corners:
            v.problems.append(f"corner {c} is not one of the row's corners {corners}")
    everything = []
    for c in corners:
        got = per_corner.get(c)
        if not got:
            v.problems.append(f"corner {c}: no samples")
            continue
        if len(got) != samples:
            v.problems.append(f"corner {c}: {len(got)} samples, the row needs {samples}")
        seeds = [e.seed for e in got]
        if len(set(seeds)) != len(seeds):
            v.problems.append(f"corner {c}: a seed appears twice")
        entries = [Entry(float(e.value), int(e.code), int(e.seed), c) for e in got]
        v.worst[c] = worst_entry(entries)
        everything += entries
    seed_sets = {c: sorted(e.seed for e in per_corner[c]) for c in corners if per_corner.get(c)}
    if len({tuple(x) for x in seed_sets.values()}) > 1:
        v.problems.append("the corners were not run on the same dice (seed lists differ)")
    if everything:
        v.worst["all"] = worst_entry(everything)
    v.ok = not v.problems and not v.bad and len(v.worst) == len(corners) + 1
    return v
