"""Hdl21 generator of the inscram current-steering array: 18 unit-cell elements, their bias and the loads.

    python cells/array/gen.py --out FILE          (in the Hdl21 venv; `make netlist BLOCK=array`)

The block `inscram_array` (ports in ARRAY_PORTS order):
- outp, outn: the differential outputs, each loaded by one res_high_po_1p41 resistor to vdda inside the
  block (LOAD_W x load length, see `load_length`);
- vdda, vss: the 1.2 V analog supply and ground;
- iref: the reference current input (IREF_NOMINAL into the pin, from vdda's side) until the bias loop
  exists; the pin is the top of the bias stack;
- <gate>_<element> for gate in ga1 gb1 ga2 gb2 gao gbo swp nswp and element in b0 b1 u1..u15 aux (the
  model's order): the 144 switch and swap gates. Until the switch drivers exist their levels come from the
  bench (0 / 1.2 V switches, 0 / 1.8 V swap devices).

Elements (the floor plan's split, docs/array.md "Floor plan"): each element is its weight's count of unit
sources `inscram_usrc` (one M1 source and one M2 cascode of the unit cell's sizes, drain cm_<element>) and
one switch cell `inscram_sw` (the unit cell's switch quad and swap level, M3A..M9) on that cm line. A
weight-k element is the unit cell of weight k (k unit devices in parallel), drawn as k units apart.

Bias (no ideal element), a self-biased cascode reference: iref flows through RB (res_xhigh_po_0p35,
BIAS_DROP_V at IREF_NOMINAL) into vbn, then down through BIAS_UNITS unit sources with their drains on vbn
(the replica: each unit's M2 gate at iref, M1 gate at vbn), at the cells' own current density. The
cascode gate line vcas is the iref pin, one resistor drop above vbn, so every cell's cascode holds its
source where the replica's is. With IREF_NOMINAL = 4.8 uA a unit carries 1.2 uA.

Dummies: the floor plan's dummy units (its ring and the core's spare positions, cells/array/floorplan.py),
each an `inscram_udummy`: the unit's two devices with every terminal on vss but their shared diffusion,
as drawn.

Loads: the output floor at full scale is VDDA - 75.6 uA x R; the length is chosen so that the floor at the
high resistor corner stays at LOAD_FLOOR_V (docs/array.md, "Loads").
"""
import sys
from dataclasses import dataclass, field
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cells.hdl import out_main, spice_lines                         # noqa: E402
from cells.unitcell.gen import UnitCellParams                        # noqa: E402
from cells.unitcell.gen import _nmos, _fmt                           # noqa: E402
from inscram.model.dac import GATES                                   # noqa: E402
from cells.array.floorplan import BIAS, dummy_count                   # noqa: E402

from cells.array.design import (ARRAY_PORTS, BIAS_R_W, BIAS_UNITS, ELEMENT_WEIGHTS, ELEMENTS,  # noqa: E402
                                 DUMMY_NAME, DUMMY_PORTS, LOAD_W, NAME, SW_NAME, SW_PORTS, USRC_NAME, USRC_PORTS,
                                 bias_length, load_length)


@dataclass(frozen=True)
class ArrayParams:
    cell: UnitCellParams = field(default_factory=UnitCellParams)   # sizes of every element (weight ignored)
    bias_units: int = BIAS_UNITS
    load_l: float = field(default_factory=load_length)
    bias_rl: float = field(default_factory=bias_length)

    def __post_init__(self):
        if self.bias_units < 1:
            raise ValueError("bias_units must be at least 1")
        if self.load_l <= 0 or self.bias_rl <= 0:
            raise ValueError("load_l and bias_rl must be positive")


def _unit(p: ArrayParams, name: str, ports: list[str], live: bool) -> h.Module:
    """M1 (the unit source, W/L of p.cell.w_src/l_src) under M2 (the cascode) sharing node cs. Live: M1's
    gate on vbn, M2's on vcas, drain on cm. Dummy: gates and drain on vss."""
    m = h.Module(name=name)
    for port in ports:
        setattr(m, port, h.Port())
    m.cs = h.Signal()
    c = p.cell
    g1, g2, d2 = (m.vbn, m.vcas, m.cm) if live else (m.vss, m.vss, m.vss)
    m.add(_nmos(float(_fmt(c.w_src)), float(_fmt(c.l_src)))(d=m.cs, g=g1, s=m.vss, b=m.vss), name="m1")
    m.add(_nmos(float(_fmt(c.w_cas)), float(_fmt(c.l_cas)))(d=d2, g=g2, s=m.cs, b=m.vss), name="m2")
    return m


def usrc(p: ArrayParams) -> h.Module:
    """One unit source: M1 (gate vbn) under M2 (gate vcas), drain cm."""
    return _unit(p, USRC_NAME, USRC_PORTS, live=True)


def udummy(p: ArrayParams) -> h.Module:
    """One dummy unit: the unit source's two devices with gates, drain and source on vss; the diffusion
    between the two gates (cs) is their only other node."""
    return _unit(p, DUMMY_NAME, DUMMY_PORTS, live=False)


def switch(p: ArrayParams) -> h.Module:
    """One element's switch quad (M3A..M5B: cm to x, y or vdda) and swap level (M6..M9: x, y to the
    outputs), the unit cell's devices and sizes."""
    m = h.Module(name=SW_NAME)
    for port in SW_PORTS:
        setattr(m, port, h.Port())
    m.x, m.y = h.Signal(), h.Signal()
    c = p.cell
    dev = [  # name, d, g, s, (w, l)
        ("m3a", "x", "ga1", "cm", (c.w_sw, c.l_sw)), ("m3b", "x", "gb1", "cm", (c.w_sw, c.l_sw)),
        ("m4a", "y", "ga2", "cm", (c.w_sw, c.l_sw)), ("m4b", "y", "gb2", "cm", (c.w_sw, c.l_sw)),
        ("m5a", "vdda", "gao", "cm", (c.w_sw, c.l_sw)), ("m5b", "vdda", "gbo", "cm", (c.w_sw, c.l_sw)),
        ("m6", "outp", "nswp", "x", (c.w_swap, c.l_swap)), ("m9", "outn", "nswp", "y", (c.w_swap, c.l_swap)),
        ("m7", "outn", "swp", "x", (c.w_swap, c.l_swap)), ("m8", "outp", "swp", "y", (c.w_swap, c.l_swap)),
    ]
    for name, d, g, s_, (w, l) in dev:
        m.add(_nmos(float(_fmt(w)), float(_fmt(l)))(d=getattr(m, d), g=getattr(m, g), s=getattr(m, s_),
                                                     b=m.vss), name=name)
    return m


def array(p: ArrayParams) -> h.Module:
    m = h.Module(name=NAME)
    for port in ARRAY_PORTS:
        setattr(m, port, h.Port())
    m.vbn = h.Signal()
    u, sw = usrc(p), switch(p)
    for e, w in zip(ELEMENTS, ELEMENT_WEIGHTS):
        cm = h.Signal(name=f"cm_{e}")
        m.add(cm)
        for k in range(1, w + 1):
            m.add(u(cm=cm, vbn=m.vbn, vcas=m.iref, vss=m.vss), name=f"{e}_{k}")
        conns = dict(outp=m.outp, outn=m.outn, vdda=m.vdda, vss=m.vss, cm=cm)
        conns.update({g: getattr(m, f"{g}_{e}") for g in GATES})
        m.add(sw(**conns), name=f"sw_{e}")
    for k in range(1, p.bias_units + 1):
        m.add(u(cm=m.vbn, vbn=m.vbn, vcas=m.iref, vss=m.vss), name=f"{BIAS}_{k}")
    rb = sky.primitives.PM_PREC_0p35(sky.pdk_data.Sky130PrecResParams(l=float(_fmt(p.bias_rl))))
    m.add(rb(p=m.iref, n=m.vbn, b=m.vss), name="rb")
    dm = udummy(p)
    for k in range(1, dummy_count() + 1):
        m.add(dm(vss=m.vss), name=f"d{k}")
    res = sky.primitives.PP_PREC_1p41
    rp = sky.pdk_data.Sky130PrecResParams(l=float(_fmt(p.load_l)))
    m.add(res(rp)(p=m.vdda, n=m.outp, b=m.vss), name="rlp")
    m.add(res(rp)(p=m.vdda, n=m.outn, b=m.vss), name="rln")
    return m


HEADER = """\
* inscram array: plain-SPICE view emitted by cells/array/gen.py (Hdl21).
* Regenerate with `make netlist BLOCK=array`; tests compare this file with the generator's output.
* Ports: outp outn vdda vss iref, then <gate>_<element> for element in {elements}
*        and gate in {gates}
* Parameters: {params}
"""


def netlist(p: ArrayParams) -> str:
    lines = spice_lines(array(p))
    cell = ", ".join(f"{k}={_fmt(v)}" for k, v in p.cell.__dict__.items() if k != "weight")
    params = (f"{cell}, bias_units={p.bias_units}, load_w={_fmt(LOAD_W)}, load_l={_fmt(p.load_l)}, "
              f"bias_r_w={_fmt(BIAS_R_W)}, bias_rl={_fmt(p.bias_rl)}")
    return HEADER.format(elements=" ".join(ELEMENTS), gates=" ".join(GATES),
                         params=params) + "\n".join(lines) + "\n"


def main(argv=None):
    return out_main(__doc__, lambda: netlist(ArrayParams()), argv)


if __name__ == "__main__":
    sys.exit(main())
