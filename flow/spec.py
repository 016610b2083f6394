"""Loads the project's specification (spec/inscram.yaml) and the brief's item list.

The item list lies in the shared folder beside the repository (../shared/spec/items.yaml), or where
INSCRAM_SHARED points. Either file missing or malformed raises SpecError: nothing is judged without it.
"""
import math
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "inscram.yaml"


class SpecError(Exception):
    pass


def shared_dir() -> Path:
    env = os.environ.get("INSCRAM_SHARED")
    return Path(env) if env else ROOT.parent / "shared"


def _load_yaml(path: Path) -> dict:
    if not path.is_file():
        raise SpecError(f"missing file: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"cannot parse {path}: {e}") from e
    if not isinstance(data, dict):
        raise SpecError(f"{path} does not hold a mapping")
    return data


def load_spec(path: Path = SPEC_FILE) -> dict:
    spec = _load_yaml(Path(path))
    for key in ("binding", "stretch", "status", "not_applicable", "blocks", "corners", "timing"):
        if key not in spec:
            raise SpecError(f"{path}: no '{key}' section")
    for name, block in spec["blocks"].items():
        for fid, fig in block.get("figures", {}).items():
            if "row" in fig:
                _row_limits(spec, name, fid, fig)
            lo, hi = fig.get("min"), fig.get("max")
            if lo is None and hi is None:
                raise SpecError(f"{name}/{fid}: a figure needs a min or a max")
            for v in (lo, hi):
                if v is not None and not (isinstance(v, (int, float)) and math.isfinite(v)):
                    raise SpecError(f"{name}/{fid}: limit {v!r} is not a finite number")
            if lo is not None and hi is not None and lo > hi:
                raise SpecError(f"{name}/{fid}: min {lo} above max {hi}")
    return spec


def _row_limits(spec: dict, name: str, fid: str, fig: dict) -> None:
    """A block figure that names a binding row (`row: row.dnl`) takes that row's limit: |x| <= max_abs_lsb
    becomes min 0, max max_abs_lsb, unit LSB. A figure that also states a limit of its own must state the
    row's."""
    row = spec["binding"].get(fig["row"])
    if not isinstance(row, dict) or "limit" not in row:
        raise SpecError(f"{name}/{fid}: no binding row {fig['row']!r} with a limit")
    lim = row["limit"]
    if "max_abs_lsb" not in lim:
        raise SpecError(f"{name}/{fid}: row {fig['row']} has no max_abs_lsb limit a block figure can take")
    want = {"min": 0.0, "max": lim["max_abs_lsb"], "unit": "LSB"}
    for k, v in want.items():
        if k in fig and fig[k] != v:
            raise SpecError(f"{name}/{fid}: {k} {fig[k]!r} is not row {fig['row']}'s {v!r}")
        fig[k] = v


def load_items(path: Path | None = None) -> dict:
    path = Path(path) if path else shared_dir() / "spec" / "items.yaml"
    items = _load_yaml(path)
    for key in ("binding", "stretch", "invariants", "parts", "faults", "phase2", "not_applicable"):
        if not isinstance(items.get(key), list):
            raise SpecError(f"{path}: no list '{key}'")
    return items


def item_ids(items: dict) -> list[str]:
    """Every id of the brief's item list but the not-applicable ones, in the list's order."""
    ids = []
    for key in ("binding", "stretch", "invariants", "parts", "faults", "phase2"):
        for entry in items[key]:
            if not isinstance(entry, dict) or "id" not in entry:
                raise SpecError(f"item list: an entry of '{key}' has no id: {entry!r}")
            ids.append(entry["id"])
    return ids


def block(spec: dict, name: str) -> dict:
    try:
        return spec["blocks"][name]
    except KeyError:
        raise SpecError(f"no block '{name}' in the specification") from None


# Keys whose values the project's specification must carry exactly as the brief's item list has them.
_SAME_KEYS = ("supplies", "lsb_ua", "lsb_half_ua", "full_scale_ua", "array", "inputs", "error_model",
              "mc_samples_ci", "corners", "timing")


def compare_with_items(spec: dict, items: dict) -> list[str]:
    """Every difference between the project's limits, corners and clock and the brief's item list."""
    diffs = []

    def get(d, key):
        # Top-level figures of the item list sit under `definitions` in the project's file.
        if key in d:
            return d[key]
        return d.get("definitions", {}).get(key, "<absent>")

    for key in _SAME_KEYS:
        a, b = get(spec, key), items.get(key, "<absent>")
        if a != b:
            diffs.append(f"{key}: project {a!r} != item list {b!r}")
    for row in items["binding"]:
        mine = spec["binding"].get(row["id"])
        if mine is None:
            diffs.append(f"{row['id']}: no such binding row in the project")
        elif mine.get("limit") != row["limit"]:
            diffs.append(f"{row['id']}: limit {mine.get('limit')!r} != {row['limit']!r}")
    for row in items["stretch"]:
        mine = spec["stretch"].get(row["id"])
        if mine is None:
            diffs.append(f"{row['id']}: no such stretch row in the project")
            continue
        for k, v in row.items():
            if k in ("id", "quote"):
                continue
            if mine.get(k) != v:
                diffs.append(f"{row['id']}.{k}: {mine.get(k)!r} != {v!r}")
    extra = set(spec["binding"]) - {r["id"] for r in items["binding"]}
    if extra:
        diffs.append(f"binding rows not in the item list: {sorted(extra)}")
    # A block judged at corners must hold at least the MOS corners of the rows it feeds.
    for name, blk in spec["blocks"].items():
        need = items["corners"]["row.dnl"]["mos"]
        if not set(need) <= set(blk.get("corners", [])):
            diffs.append(f"block {name}: corners {blk.get('corners')} lack {need}")
        if blk.get("temp_c") != items["corners"]["temp_c_nominal"]:
            diffs.append(f"block {name}: temp_c {blk.get('temp_c')} != {items['corners']['temp_c_nominal']}")
    return diffs
