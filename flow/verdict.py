"""Holds every figure of a block against the specification's limits at every corner and view.

Input: the block's entry of spec/inscram.yaml, the figure files written by the block's bench (one per view
and corner) and the results of the sign-off steps. A figure missing, duplicated, not a finite number,
or outside [min, max] fails; a step that did not report a pass fails. One table is printed.
"""
import json
import math
from pathlib import Path


class VerdictError(Exception):
    pass


def judge_value(value, fig: dict) -> tuple[bool, str]:
    """One value against one figure's limits. Returns (pass, reason)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return False, f"not a finite number: {value!r}"
    lo, hi = fig.get("min"), fig.get("max")
    if lo is None and hi is None:
        return False, "figure has no limit"
    if lo is not None and value < lo:
        return False, f"{value:.4g} below min {lo}"
    if hi is not None and value > hi:
        return False, f"{value:.4g} above max {hi}"
    return True, ""


def worst(values: list[float], fig: dict) -> dict:
    """The extreme values that a figure's limits judge: the greatest against a max, the least against
    a min (both for a two-sided limit)."""
    if not values:
        raise VerdictError("no values to take the worst of")
    out = {}
    if fig.get("max") is not None:
        out["max"] = max(values)
    if fig.get("min") is not None:
        out["min"] = min(values)
    return out


def load_results(paths) -> dict:
    """{(view, corner): figures} from figure files; a duplicate or malformed file raises."""
    table = {}
    for p in paths:
        p = Path(p)
        try:
            data = json.loads(p.read_text())
            key = (data["view"], data["corner"])
            figs = data["figures"]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise VerdictError(f"cannot read figure file {p}: {e}") from e
        if not isinstance(figs, dict):
            raise VerdictError(f"{p}: 'figures' is not a mapping")
        if key in table:
            raise VerdictError(f"two figure files for view {key[0]} corner {key[1]}")
        table[key] = figs
    return table


def judge_block(block: dict, results: dict, steps: dict | None = None) -> tuple[bool, list[str]]:
    """Returns (all pass, printed lines). `results` maps (view, corner) to a figure mapping;
    `steps` maps a sign-off step to {"pass": bool, "detail": str}."""
    ok = True
    corners = block["corners"]
    lines = []
    head = f"{'figure':<16} {'view':<10} " + " ".join(f"{c:>9}" for c in corners)
    head += f" {'worst':>18} {'limit':>14}  verdict"
    lines.append(head)
    for fid, fig in block["figures"].items():
        lim = f"[{fig.get('min', '-inf')}, {fig.get('max', '+inf')}] {fig.get('unit', '')}"
        for view in block["views"]:
            cells, values, why = [], [], []
            for c in corners:
                figs = results.get((view, c))
                if figs is None or fid not in figs:
                    cells.append(f"{'MISSING':>9}")
                    why.append(f"{c}: missing")
                    continue
                v = figs[fid]
                good, reason = judge_value(v, fig)
                if good:
                    values.append(v)
                    cells.append(f"{v:>9.4g}")
                else:
                    cells.append(f"{'BAD' if not isinstance(v, (int, float)) or isinstance(v, bool) else format(v, '>9.4g'):>9}")
                    why.append(f"{c}: {reason}")
                    if isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v):
                        values.append(v)
            w = worst(values, fig) if values else {}
            wtxt = " ".join(f"{k}={v:.4g}" for k, v in sorted(w.items())) or "-"
            verdict = "PASS" if not why else "FAIL (" + "; ".join(why) + ")"
            ok &= not why
            lines.append(f"{fid:<16} {view:<10} " + " ".join(cells) + f" {wtxt:>18} {lim:>14}  {verdict}")
    for step in block.get("signoff", []):
        res = (steps or {}).get(step)
        if res is None:
            ok = False
            lines.append(f"step {step:<12} FAIL (did not run)")
        elif res.get("pass") is True:
            lines.append(f"step {step:<12} PASS {res.get('detail', '')}")
        else:
            ok = False
            lines.append(f"step {step:<12} FAIL {res.get('detail', '')}")
    lines.append("VERDICT: " + ("PASS" if ok else "FAIL"))
    return ok, lines
