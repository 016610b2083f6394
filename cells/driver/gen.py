"""Hdl21 generator of the inscram switch driver (one cell an element; the names, logic and timing are in
cells/driver/design.py, the sizes of the output stages in cells/driver/sizing.py, the derivation in
docs/driver.md).

    python cells/driver/gen.py --out FILE          (in the Hdl21 venv; `make netlist BLOCK=driver`)

Devices: nfet_01v8 and pfet_01v8 on vddd (1.8 V) for the clock chain, the latches, the enables, the NANDs
and the swap stage; the quad gates' output stage on vdda (1.2 V): pfet_01v8_lvt pull-up (at 0.35 um, the
kit's shortest for it: the standard pfet barely conducts at |Vgs| = 1.2 V) and nfet_01v8 pull-down (its
gate swings to 1.8 V). Each p-device's body is its own supply (vddd or vdda), each n-device's vss.

Stages:
- clock chain: clk -> i1 -> ckb -> i2 -> e -> i3 -> c3 -> i4 -> l -> i5 -> lcb -> i6 -> lc;
- ena = NAND(e, l) (ENABLE_SCALE wide), enb = INV(NOR(e, l)) (the inverter ENABLE_SCALE wide);
- per data line x in d1 d2 doff dsw: master latch (transmission gate in while lc is high, feedback
  transmission gate while lc is low, two inverters: nodes mx_<x>, mqb_<x>, mq_<x>) and slave latch (in
  while lc is low; nodes sx_<x>, sqb_<x>, sq_<x>), the slave's input the master's mq;
- per quad gate: NAND(latch output, enable) -> n_<gate> -> the vdda inverter -> the gate; phase a takes the
  master's mq and ena, phase b the slave's sq and enb;
- swap stage: swp = INV(sqb_dsw), nswp = INV(sq_dsw), on vddd.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.driver import design as D                                    # noqa: E402
from cells.driver import sizing                                         # noqa: E402
from cells.hdl import out_main, spice_lines                             # noqa: E402

_SIZE = sizing.size()


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _mos(kind, w: float, l: float):
    return kind(sky.MosParams(w=float(_fmt(w)), l=float(_fmt(l)), m=1, mult=1))


@dataclass(frozen=True)
class DriverParams:
    """Widths in um; see cells/driver/sizing.py (output stages, NANDs) and design.py (logic)."""
    wp_quad: float = _SIZE.wp_quad
    wn_quad: float = _SIZE.wn_quad
    wp_swap: float = _SIZE.wp_swap
    wn_swap: float = _SIZE.wn_swap
    wp_nand: float = _SIZE.wp_nand
    wn_nand: float = _SIZE.wn_nand
    wn_logic: float = D.WN_LOGIC
    wp_logic: float = D.WP_LOGIC
    l_logic: float = D.L_LOGIC
    l_plvt: float = sizing.L_PLVT
    enable_scale: int = D.ENABLE_SCALE

    def __post_init__(self):
        for k, v in self.__dict__.items():
            if v <= 0:
                raise ValueError(f"{k} must be positive, got {v}")
        for k in ("wp_quad", "wn_quad", "wp_swap", "wn_swap", "wp_nand", "wn_nand", "wn_logic", "wp_logic"):
            if getattr(self, k) < sizing.W_MIN:
                raise ValueError(f"{k} {getattr(self, k)} is below the kit's minimum width {sizing.W_MIN}")


def driver(p: DriverParams) -> h.Module:
    m = h.Module(name=D.NAME)
    for port in D.PORTS:
        setattr(m, port, h.Port())
    nets = {port: getattr(m, port) for port in D.PORTS}

    def net(name):
        if name not in nets:
            nets[name] = m.add(h.Signal(), name=name)
        return nets[name]

    count = {"n": 0, "p": 0}
    L = p.l_logic

    def nmos(d, g, s, w, l=L):
        count["n"] += 1
        m.add(_mos(sky.primitives.NMOS_1p8V_STD, w, l)(d=net(d), g=net(g), s=net(s), b=net("vss")),
              name=f"mn{count['n']}")

    def pmos(d, g, s, w, l=L, kind=sky.primitives.PMOS_1p8V_STD, body="vddd"):
        count["p"] += 1
        m.add(kind(sky.MosParams(w=float(_fmt(w)), l=float(_fmt(l)), m=1, mult=1))(
            d=net(d), g=net(g), s=net(s), b=net(body)), name=f"mp{count['p']}")

    def inv(a, y, wn=p.wn_logic, wp=p.wp_logic):
        nmos(y, a, "vss", wn)
        pmos(y, a, "vddd", wp)

    def nand(a, b, y, wn, wp):
        mid = f"{y}_s"
        nmos(y, a, mid, wn)
        nmos(mid, b, "vss", wn)
        pmos(y, a, "vddd", wp)
        pmos(y, b, "vddd", wp)

    def nor(a, b, y, wn, wp):
        mid = f"{y}_s"
        nmos(y, a, "vss", wn)
        nmos(y, b, "vss", wn)
        pmos(mid, a, "vddd", wp)
        pmos(y, b, mid, wp)

    def tgate(x, y, on_high, on_low):
        """Transmission gate between x and y, conducting while on_high is high (and on_low low)."""
        nmos(x, on_high, y, p.wn_logic)
        pmos(x, on_low, y, p.wp_logic)

    # clock chain
    for a, y in (("clk", "ckb"), ("ckb", "e"), ("e", "c3"), ("c3", "l"), ("l", "lcb"), ("lcb", "lc")):
        inv(a, y)
    k = p.enable_scale
    nand("e", "l", "ena", k * p.wn_logic, k * p.wp_logic)
    nor("e", "l", "enbb", 2 * p.wn_logic, 2 * p.wp_logic)
    inv("enbb", "enb", k * p.wn_logic, k * p.wp_logic)
    # latches
    for x in D.DATA:
        tgate(x, f"mx_{x}", "lc", "lcb")                 # master: in while lc high
        inv(f"mx_{x}", f"mqb_{x}")
        inv(f"mqb_{x}", f"mq_{x}")
        tgate(f"mq_{x}", f"mx_{x}", "lcb", "lc")         # its hold while lc low
        tgate(f"mq_{x}", f"sx_{x}", "lcb", "lc")         # slave: in while lc low
        inv(f"sx_{x}", f"sqb_{x}")
        inv(f"sqb_{x}", f"sq_{x}")
        tgate(f"sq_{x}", f"sx_{x}", "lc", "lcb")         # its hold while lc high
    # quad gates
    for g in D.QUAD:
        x, phase = D.GATE_OF[g]
        src, en = (f"mq_{x}", "ena") if phase == "a" else (f"sq_{x}", "enb")
        nand(src, en, f"n_{g}", p.wn_nand, p.wp_nand)
        nmos(g, f"n_{g}", "vss", p.wn_quad)
        pmos(g, f"n_{g}", "vdda", p.wp_quad, l=p.l_plvt, kind=sky.primitives.PMOS_1p8V_LOW, body="vdda")
    # swap gates
    inv("sqb_dsw", "swp", p.wn_swap, p.wp_swap)
    inv("sq_dsw", "nswp", p.wn_swap, p.wp_swap)
    return m


HEADER = """\
* inscram switch driver: plain-SPICE view emitted by cells/driver/gen.py (Hdl21).
* Regenerate with `make netlist BLOCK=driver`; tests compare this file with the generator's output.
* Ports: {ports}
* Sizes (um): {params}
"""


def netlist(p: DriverParams) -> str:
    params = ", ".join(f"{k}={_fmt(v)}" for k, v in p.__dict__.items())
    return HEADER.format(ports=" ".join(D.PORTS), params=params) + "\n".join(spice_lines(driver(p))) + "\n"


def main(argv=None):
    return out_main(__doc__, lambda: netlist(DriverParams()), argv)


if __name__ == "__main__":
    sys.exit(main())
