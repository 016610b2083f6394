"""Each element's drain wire (cm) on the extracted array: its capacitance and its resistance from the
switch cell's landing to each of the element's unit drains.

    python3 -m cells.array.wires PEX.spice EXT [--json OUT.json]

Reads the RC-extracted array (signoff/extract_rc.sh). A net of the extraction is a node name without
the resistance extraction's sub-node suffix (`sw_u8.cm.t3` -> `sw_u8.cm`). An element's cm net is the
net `sw_<element>.cm` on which its switch cell's quad devices (M3A..M5B, W 0.5 um) have a terminal; its
unit drains are the terminals on that net of the unit sources' M2 (W 2 um, L 0.5 um; the extraction
writes a device's two diffusion terminals in either order), and the landing is the first quad
device's terminal on it. For each element: C, the sum of every capacitor with a terminal on the net
(substrate and coupling; both terminals on it count once); R, when the resistance extraction split the
net into a resistor network, the effective resistance between the landing and each unit drain
(Laplacian pseudo-inverse), the largest printed; when it left the net lumped (below Magic's
resistance-extraction tolerance, as it does every cm net of the array today), the net's lumped
resistance from the .ext file (EXT, the extraction's own estimate; its node records give it in
milliohms). The table and the spread over the 18 elements are printed. A netlist in which an
element's net, its landing or its unit count cannot be found fails (exit 1).
"""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from cells.array.design import ELEMENT_WEIGHTS, ELEMENTS
from flow.ngspice_run import logical_lines, spice_number

SUFFIX = re.compile(r"\.[tn]\d+$")
QUAD_W, M2_W, M2_L = 0.5, 2.0, 0.5


class WireError(Exception):
    pass


def net_of(node: str) -> str:
    return SUFFIX.sub("", node.lower())


def _param(fields, name):
    for f in fields:
        if f.lower().startswith(name + "="):
            v = spice_number(f.split("=", 1)[1])
            if v is None:
                raise WireError(f"cannot read {f}")
            return v
    return None


def parse(text: str):
    """(devices [(d, g, s, w, l)], resistors [(a, b, ohm)], capacitors [(a, b, farad)]) of the netlist."""
    devs, res, caps = [], [], []
    for ln in logical_lines(text):
        f = ln.split()
        if not f or f[0].startswith(("*", ".")):
            continue
        head = f[0][0].lower()
        if head == "x" and any("nfet_01v8" in t for t in f):
            w, l = _param(f, "w"), _param(f, "l")
            devs.append((f[1].lower(), f[2].lower(), f[3].lower(), w, l))
        elif head == "r" and len(f) >= 4:
            v = spice_number(f[3])
            if v is None:
                raise WireError(f"cannot read the resistor {ln!r}")
            res.append((f[1].lower(), f[2].lower(), v))
        elif head == "c" and len(f) >= 4:
            v = spice_number(f[3].rstrip("fF") + ("e-15" if f[3].lower().endswith("f") else ""))
            if v is None:
                raise WireError(f"cannot read the capacitor {ln!r}")
            caps.append((f[1].lower(), f[2].lower(), v))
    return devs, res, caps


def effective_r(res, a: str, bs: list[str]) -> list[float]:
    """Effective resistance between node a and each node of bs in the network `res` [(n1, n2, ohm)]."""
    nodes = sorted({n for r in res for n in r[:2]} | {a, *bs})
    idx = {n: k for k, n in enumerate(nodes)}
    lap = np.zeros((len(nodes), len(nodes)))
    for n1, n2, r in res:
        if r <= 0:
            raise WireError(f"resistor {n1} {n2} of {r} ohm")
        g = 1.0 / r
        i, j = idx[n1], idx[n2]
        lap[i, i] += g
        lap[j, j] += g
        lap[i, j] -= g
        lap[j, i] -= g
    pinv = np.linalg.pinv(lap)
    out = []
    for b in bs:
        i, j = idx[a], idx[b]
        out.append(float(pinv[i, i] + pinv[j, j] - 2 * pinv[i, j]))
    return out


def lumped_r(ext_text: str) -> dict[str, float]:
    """{net: lumped resistance (ohm)} from the .ext file's node records (`node "name" R C x y ...`, R in
    milliohms)."""
    out = {}
    for ln in ext_text.splitlines():
        f = ln.split()
        if len(f) >= 3 and f[0] == "node":
            try:
                out[f[1].strip('"').lower()] = float(f[2]) / 1000.0
            except ValueError:
                raise WireError(f"cannot read the .ext node record {ln!r}") from None
    if not out:
        raise WireError("the .ext file holds no node record")
    return out


def wires(text: str, ext_text: str) -> dict:
    devs, res, caps = parse(text)
    lumped = lumped_r(ext_text)
    out = {}
    for e, wgt in zip(ELEMENTS, ELEMENT_WEIGHTS):
        net = f"sw_{e}.cm"
        quads = [t for d in devs if d[3] is not None and abs(d[3] - QUAD_W) < 1e-6
                 for t in (d[0], d[2]) if net_of(t) == net]
        if not quads:
            raise WireError(f"{e}: no switch device with a terminal on net {net}")
        landing = quads[0]
        drains = [t for d in devs if d[3] is not None and abs(d[3] - M2_W) < 1e-6
                  and d[4] is not None and abs(d[4] - M2_L) < 1e-6 for t in (d[0], d[2]) if net_of(t) == net]
        if len(drains) != wgt:
            raise WireError(f"{e}: {len(drains)} unit drains on {net}, its weight is {wgt}")
        r_net = [r for r in res if net_of(r[0]) == net and net_of(r[1]) == net]
        if any((net_of(r[0]) == net) != (net_of(r[1]) == net) for r in res):
            raise WireError(f"{e}: a resistor joins {net} to another net")
        if r_net:
            rs, kind = effective_r(r_net, landing, drains), "network"
        elif net in lumped:
            rs, kind = [lumped[net]] * len(drains), "lumped"
        else:
            raise WireError(f"{e}: net {net} has neither a resistor network nor a node record in the .ext file")
        c = sum(v for a, b, v in caps if net_of(a) == net or net_of(b) == net)
        out[e] = {"net": net, "landing": landing, "drains": drains, "c_f": c, "r_ohm": rs,
                  "r_max_ohm": max(rs), "r_kind": kind}
    return out


def table(w: dict) -> list[str]:
    lines = ["element  units   C (fF)   R (ohm)   R from"]
    for e, d in w.items():
        lines.append(f"{e:<8} {len(d['drains']):>5} {d['c_f'] * 1e15:>8.2f}  {d['r_max_ohm']:>8.2f}   "
                     + ("network, landing to farthest drain" if d["r_kind"] == "network" else "lumped (.ext)"))
    cs = [d["c_f"] for d in w.values()]
    rs = [d["r_max_ohm"] for d in w.values()]
    lines.append(f"C {min(cs) * 1e15:.2f} .. {max(cs) * 1e15:.2f} fF (largest / smallest {max(cs) / min(cs):.2f}); "
                 f"R {min(rs):.2f} .. {max(rs):.2f} ohm")
    return lines


def summary(w: dict) -> str:
    cs = [d["c_f"] * 1e15 for d in w.values()]
    rs = [d["r_max_ohm"] for d in w.values()]
    kinds = sorted({d["r_kind"] for d in w.values()})
    return (f"cm wires of the 18 elements: C {min(cs):.2f} .. {max(cs):.2f} fF, R {min(rs):.2f} .. "
            f"{max(rs):.2f} ohm ({', '.join(kinds)})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("pex")
    ap.add_argument("ext")
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    try:
        w = wires(Path(a.pex).read_text(), Path(a.ext).read_text())
    except (OSError, WireError) as e:
        print(f"wires: FAIL: {e}")
        return 1
    print("\n".join(table(w)))
    if a.json:
        Path(a.json).write_text(json.dumps(w, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
