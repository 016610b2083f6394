"""The ngspice deck of the 18-cell co-simulation bench, and the reader of its samples.

    write_deck(run_dir, cycles=256, gate_source=vectors.d_source_block("gates.vec"), offset=2)
    # run `ngspice -b deck.cir` in run_dir (HOME set, one thread), then
    s = read_samples(run_dir / "samples.txt", cycles=256)   # s["id"][j, n]: Ip - In of clock n at before[j]

The bench: the kit's combined library at one corner, 27 C, gear integration (see deck_text); the three bare cell views (`unitcell`,
`unitcell_w2`, `unitcell_w4`, copied into the run folder); the bias of the cell benches (an ideal
1.2 uA reference into a weight-1 replica source, of M1's size from cells.unitcell.sizing, and cascode XR1/XR2
whose drain is vbn, vcas 0.85 V);
Vdda 1.2 V; each output loaded by 7.9 kohm to vdda through a 0 V sense source (i(vsp), i(vsn) are
the currents into outp and outn, positive); 18 cells X<element> (b0 b1 u1..u15 aux, weights
1 2 4 .. 4) on outp, outn with their own analog gate nodes.

Gate interface: the deck expects the 144 digital nodes `<gate>_<i>` of `vectors.node_names()` (gate in
ga1 gb1 ga2 gb2 gao gbo swp nswp, i = element index 0..17) to be driven by the `gate_source` text (a
d_source from `vectors.d_source_block`, or the d_cosim instance of `harness.dcosim_block`). dac_bridge models turn them into
the analog nodes `<gate>_<i>_an`: switch gates 0 / 1.2 V, swap gates 0 / 1.8 V, t_rise = t_fall =
100 ps (a ramp that starts at the digital event; dac_bridge adds no delay).

Samples: after `tran`, for every clock n = 0..cycles-1 and every entry `before[j]` the deck measures at
t = (offset + n + 1) T - before[j] the currents ip = i(vsp), in = i(vsn), id = ip - in and the total
supply current idd = -i(vdda) (cells, loads and offline current; the ideal reference and the replica are
not on vdda). `samples.txt`:

    BEGIN inscram-bench cosim
    cycles = 256
    nbefore = 2
    before_0 = 5e-10                (s, one line per entry)
    npts = 12345                    (time points of the transient)
    ip_0_0 = ...                    (<quantity>_<j>_<n>, A; quantities ip in id idd)
    ...
    END inscram-bench cosim

The log ends with the line `INSCRAM-COSIM DONE` when the control block ran to its end.
"""
import os
import re
import shutil
from pathlib import Path

import numpy as np

# The cell benches' bias, supply, gate levels, load and edge, used here unchanged.
from cells.unitcell.bench import EDGE, IREF, RLOAD, VCAS, VDDA, VSW_HIGH, VSWAP_HIGH, replica_source
from flow.parse_ngspice import NgspiceOutputError, parse_measurements
from inscram.model.dac import GATES
from inscram.model.elements import NAMES, N_ELEMENTS, WEIGHTS

ROOT = Path(__file__).resolve().parents[2]
CELL_DIR = ROOT / "cells" / "unitcell"
CELL_OF_WEIGHT = {1: "unitcell", 2: "unitcell_w2", 4: "unitcell_w4"}
PORTS = ["outp", "outn", "vdda", "vss", "vbn", "vcas"] + list(GATES)

QUANTITIES = ("ip", "in", "id", "idd")
BENCH = "cosim"
BEGIN = f"BEGIN inscram-bench {BENCH}"
END = f"END inscram-bench {BENCH}"
DONE = "INSCRAM-COSIM DONE"
SWAP_GATES = ("swp", "nswp")


class DeckError(ValueError):
    pass


def _g(x: float) -> str:
    return f"{x:.12g}"


def analog_node(gate: str, i: int) -> str:
    return f"{gate}_{i}_an"


def sample_times(cycles: int, period: float, offset: int, before: float) -> np.ndarray:
    return np.array([(offset + n + 1) * period - before for n in range(cycles)])


def deck_text(*, cycles: int, gate_source: str, corner: str = "tt", period: float = 20e-9,
              offset: int = 2, tstep: float = 0.2e-9, tmax: float | None = None,
              before=(0.5e-9,), pdk_root: str | None = None, temp: float = 27,
              samples_file: str = "samples.txt", extra_control: str = "",
              method: str = "gear") -> str:
    """The deck as text. tstep and tmax are the `tran` step and maximum step (tmax None leaves
    ngspice's default, which is min(tstep, tstop / 50)); the defaults (gear, 0.2 ns) match a 10 ps trap
    reference to 1 nA at every sample. `before` lists the sample offsets before each
    clock end (s). `extra_control` is inserted after the samples are written (e.g. a `wrdata`).
    `method` is the integration method (.options method=): with "trap", i(vdda) rings from step to step
    (capacitors between vdda and the ideal gate drivers), so idd samples scatter by up to 0.4 uA at a
    0.1 ns step (Ip and In to 0.6 nA); trap also needs a 0.1 ns step where gear
    holds 1 nA at 0.5 ns."""
    if method not in ("gear", "trap"):
        raise DeckError(f"method must be gear or trap, got {method!r}")
    if not isinstance(cycles, int) or cycles < 1:
        raise DeckError(f"cycles must be a positive integer, got {cycles!r}")
    if not isinstance(offset, int) or offset < 0:
        raise DeckError(f"offset must be an integer >= 0, got {offset!r}")
    before = tuple(float(b) for b in before)
    if not before or any(not 0 <= b < period for b in before):
        raise DeckError(f"before must hold offsets in [0, period), got {before}")
    if not re.fullmatch(r"[a-z]{2}(_mm)?|mc", corner):
        raise DeckError(f"corner {corner!r} is not a section name of the kit's library")
    missing = [n for n in (f"{g}_{i}" for g in GATES for i in range(N_ELEMENTS))
               if not re.search(rf"(?<![\w]){re.escape(n)}(?![\w])", gate_source)]
    if missing:
        raise DeckError(f"gate_source does not name the digital nodes {missing[:4]} ...")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set and no pdk_root was given")
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    tstop = (offset + cycles) * period

    out = [f"* inscram 18-cell co-simulation bench (inscram/cosim/deck.py): {cycles} clocks of "
           f"{_g(period)} s after {offset} reset clocks, corner {corner}",
           f".lib {lib} {corner}"]
    out += [f".include {CELL_OF_WEIGHT[w]}.spice" for w in sorted(CELL_OF_WEIGHT)]
    out += [f".temp {_g(temp)}", f".options method={method}", "",
            "* Bias: as in the cell benches (ideal reference into a weight-1 replica source and cascode).",
            f"Iref 0 vbn {_g(IREF)}",
            "XR1 rcs vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={W_SRC} l={L_SRC} nf=1 m=1 mult=1 ad={AD_SRC} "
            "as={AD_SRC} pd={PD_SRC} ps={PD_SRC} nrd={NRD_SRC} nrs={NRD_SRC}".format(**replica_source()),
            "XR2 vbn vcas rcs 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=1 mult=1 ad=0.58 as=0.58 "
            "pd=4.58 ps=4.58 nrd=0.145 nrs=0.145",
            f"Vcas vcas 0 {_g(VCAS)}", "",
            "* Supply and loads: i(vsp), i(vsn) are the currents into outp, outn.",
            f"Vdda vdda 0 {_g(VDDA)}",
            "Vss vss 0 0",
            f"Rlp vdda lp {_g(RLOAD)}",
            f"Rln vdda ln {_g(RLOAD)}",
            "Vsp lp outp 0",
            "Vsn ln outn 0", "",
            "* Gate source (digital nodes <gate>_<element index>).",
            gate_source.rstrip(), "",
            "* Digital to analog gate levels.",
            f".model dac_sw dac_bridge(out_low=0 out_high={_g(VSW_HIGH)} t_rise={_g(EDGE)} "
            f"t_fall={_g(EDGE)})",
            f".model dac_swap dac_bridge(out_low=0 out_high={_g(VSWAP_HIGH)} t_rise={_g(EDGE)} "
            f"t_fall={_g(EDGE)})"]
    for g in GATES:
        model = "dac_swap" if g in SWAP_GATES else "dac_sw"
        out.append(f"abr_{g} [" + " ".join(f"{g}_{i}" for i in range(N_ELEMENTS)) + "]")
        out.append("+ [" + " ".join(analog_node(g, i) for i in range(N_ELEMENTS)) + f"] {model}")
    out += ["", "* The 18 cells, elements in inscram.model.NAMES order."]
    for i, (name, w) in enumerate(zip(NAMES, WEIGHTS)):
        gates = " ".join(analog_node(g, i) for g in GATES)
        out.append(f"X{name} outp outn vdda vss vbn vcas {gates} {CELL_OF_WEIGHT[int(w)]}")

    ctl = [".control", "set num_threads=1", "set noaskquit", "set numdgt=12",
           f"tran {_g(tstep)} {_g(tstop)}" + (f" 0 {_g(tmax)}" if tmax else ""),
           "let id = i(vsp) - i(vsn)", "let idd = -i(vdda)", "let npts = length(time)",
           f"let cycles = {cycles}", f"let nbefore = {len(before)}"]
    ctl += [f"let before_{j} = {_g(b)}" for j, b in enumerate(before)]
    names = ["cycles", "nbefore"] + [f"before_{j}" for j in range(len(before))] + ["npts"]
    expr = {"ip": "i(vsp)", "in": "i(vsn)", "id": "id", "idd": "idd"}
    for j, b in enumerate(before):
        for n, t in enumerate(sample_times(cycles, period, offset, b)):
            for q in QUANTITIES:
                ctl.append(f"meas tran {q}_{j}_{n} find {expr[q]} at={_g(t)}")
                names.append(f"{q}_{j}_{n}")
    ctl.append(f'echo "{BEGIN}" > {samples_file}')
    for k in range(0, len(names), 8):
        ctl.append(f"print {' '.join(names[k:k + 8])} >> {samples_file}")
    ctl.append(f'echo "{END}" >> {samples_file}')
    if extra_control:
        ctl.append(extra_control.rstrip())
    ctl += [f'echo "{DONE}"', "quit", ".endc", ".end"]
    return "\n".join(out + [""] + ctl) + "\n"


def write_deck(run_dir, *, deck_name: str = "deck.cir", cell_dir=CELL_DIR, **kw) -> Path:
    """Writes `deck_text(**kw)` to run_dir/deck_name and copies the three cell views next to it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for cell in CELL_OF_WEIGHT.values():
        src = Path(cell_dir) / f"{cell}.spice"
        if not src.is_file():
            raise DeckError(f"cell view missing: {src}")
        shutil.copyfile(src, run_dir / src.name)
    path = run_dir / deck_name
    path.write_text(deck_text(**kw))
    return path


def read_samples(path, cycles: int, nbefore: int = 1) -> dict:
    """Parses samples.txt with the project's one parser of bench measurements
    (`flow.parse_ngspice.parse_measurements`: markers, every line, every name exactly, finite numbers):
    {"cycles", "before" (tuple), "npts", and per quantity ip in id idd an array (nbefore, cycles) in A}.
    `cycles` and `nbefore` are those the deck was written with; the file must say the same."""
    names = {"cycles", "nbefore", "npts"} | {f"before_{j}" for j in range(nbefore)}
    names |= {f"{q}_{j}_{n}" for q in QUANTITIES for j in range(nbefore) for n in range(cycles)}
    vals = parse_measurements(path, BENCH, names)
    if int(vals["cycles"]) != cycles or int(vals["nbefore"]) != nbefore:
        raise NgspiceOutputError(f"{path}: {int(vals['cycles'])} clocks and {int(vals['nbefore'])} sample points, "
                                 f"{cycles} and {nbefore} expected")
    out = {"cycles": cycles, "before": tuple(vals[f"before_{j}"] for j in range(nbefore)),
           "npts": int(vals["npts"])}
    for q in QUANTITIES:
        out[q] = np.array([[vals[f"{q}_{j}_{n}"] for n in range(cycles)] for j in range(nbefore)])
    return out
