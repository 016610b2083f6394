"""The ngspice deck of the co-simulation: the DAC's schematic top (cells/dac/inscram_dac.spice: the
reference loop with its trim string, and the array with its 18 elements, its bias and its two res_high_po
loads), and the reader of its samples.

    write_deck(run_dir, cycles=256, gate_source=..., offset=60, die=None)
    # run `ngspice -b deck.cir` in run_dir (HOME set, one thread), then
    s = read_samples(run_dir / "samples.txt", cycles=256)   # s["id"][j, n]: Ip - In of clock n at before[j]

The bench (its only elements outside the DAC's own netlist):
- Vdda (1.2 V) and Vref (0.6 V, the external reference of the reference loop), both ramped from 0 over
  RAMP (the transient starts from zero, `uic`: the DAC top's operating point is not solved by DC, see
  cells/dac/bench.py), then held;
- the gate levels: dac_bridge models turn the 144 digital gate nodes `<gate>_<i>` (vectors.node_names())
  into analog levels, switch gates 0 / 1.2 V and swap gates 0 / 1.8 V, and the 32 trim tap nodes
  `tap_<k>` into the trim lines t0..t31 at 0 / 1.8 V (the decoder's swing), t_rise = t_fall = 100 ps (a
  ramp that starts at the digital event; dac_bridge adds no delay);
- two 0 V sources Vsp, Vsn between vdda and the vdda ends of the array's two loads, led out of the array
  and the top to two extra ports of the bench's copy (cells.dac.bench.with_dac_load_ports): i(vsp), i(vsn)
  are the currents of the loads into outp and outn, positive.

The bench's copy of the DAC netlist (`bench_copy`) also writes the top's array instance before its loop
instance. The circuit is the same; the order is that in which the kit's Monte Carlo draws each device's
mismatch, and with the array first a die's array draws exactly what `make mc` draws for the same seed
(cells/array/mc.py, where the array is the bench's only subcircuit). `die=N` runs the kit's mismatch
section of the corner (`<corner>_mm`) and draws die N by `setseed N` and `mc_source`, every device of the
top; `die=None` runs the corner's section without mismatch.

Samples: after `tran`, for every clock n = 0..cycles-1 and every entry `before[j]` the deck measures at
t = (offset + n + 1) T - before[j] the currents ip = i(vsp), in = i(vsn), id = ip - in and the total
supply current idd = -i(vdda) (the DAC top and its loads); and `avg_n`, the average of id over clock n's
own period, from (offset + n) T + window to (offset + n + 1) T + window (window: the gate source's delay
after the rising edge, so that the period runs from one gate change to the next). The power-up is
measured too: pu_early and pu_late (id at t = (offset - 9) T and (offset - 1) T, 8 reset clocks apart) and
sense_end (the loop's sense line less Vref before[0] before clock 0). `samples.txt`:

    BEGIN inscram-bench cosim
    cycles = 256
    nbefore = 1
    before_0 = 5e-10                (s, one line per entry)
    npts = 12345                    (time points of the transient)
    pu_early = ...   pu_late = ...   sense_end = ...
    ip_0_0 = ...                    (<quantity>_<j>_<n>, A; quantities ip in id idd)
    avg_0 = ...                     (A)
    END inscram-bench cosim

The log ends with the line `INSCRAM-COSIM DONE` when the control block ran to its end.
"""
import os
import re
from pathlib import Path

import numpy as np

from cells.dac.bench import SENSE, with_dac_load_ports
from cells.dac.design import DAC_PORTS, NAME as DAC_NAME
from cells.refloop.design import TAP_PORTS, VDDA, VDDD, VREF
from cells.unitcell.bench import EDGE, VSW_HIGH, VSWAP_HIGH
from flow.ngspice_run import BenchError, instance_line, logical_lines, prepare_dut, subckt_span
from flow.parse_ngspice import NgspiceOutputError, parse_measurements
from inscram.model.dac import GATES
from inscram.model.elements import NAMES, N_ELEMENTS, TRIM_TAPS

ROOT = Path(__file__).resolve().parents[2]
DAC_VIEW = ROOT / "cells" / "dac" / "inscram_dac.spice"
RAMP = 0.2e-6             # the supplies' ramp from 0 (s)
BENCH_PORTS = DAC_PORTS + ["rtp", "rtn"]

QUANTITIES = ("ip", "in", "id", "idd")
POWER_UP = ("pu_early", "pu_late", "sense_end")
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


def tap_node(k: int) -> str:
    return f"tap_{k}"


def sample_times(cycles: int, period: float, offset: int, before: float) -> np.ndarray:
    return np.array([(offset + n + 1) * period - before for n in range(cycles)])


def bench_copy(text: str) -> str:
    """The bench's copy of a DAC netlist: the array's loads led out to the top's two extra ports rtp, rtn,
    and the top's array instance written before its loop instance (the Monte Carlo's draw order, see the
    module's text). Raises DeckError when the top, its `xarray` or its `xloop` instance is not found once."""
    try:
        lines = logical_lines(with_dac_load_ports(text))
        span = subckt_span(lines, DAC_NAME)
        ia = instance_line(lines, span, "xarray", DAC_NAME)
        il = instance_line(lines, span, "xloop", DAC_NAME)
    except BenchError as e:
        raise DeckError(f"the DAC netlist: {e}") from None
    if il < ia:
        lines.insert(il, lines.pop(ia))
    return "\n".join(lines) + "\n"


def deck_text(*, cycles: int, gate_source: str, corner: str = "tt", die: int | None = None,
              period: float = 20e-9, offset: int = 60, tstep: float = 0.2e-9, tmax: float | None = None,
              before=(0.5e-9,), window: float = 1e-9, pdk_root: str | None = None, temp: float = 27,
              samples_file: str = "samples.txt", extra_control: str = "", method: str = "gear") -> str:
    """The deck as text. tstep and tmax are the `tran` step and maximum step (tmax None leaves ngspice's
    default, min(tstep, tstop / 50)); gear at 0.2 ns is the step docs/cosim.md derives. `before` lists the
    sample offsets before each clock end (s); `window` shifts each clock's averaging period (s).
    `extra_control` is inserted after the samples are written (e.g. the eprvcd recording)."""
    if method not in ("gear", "trap"):
        raise DeckError(f"method must be gear or trap, got {method!r}")
    if not isinstance(cycles, int) or cycles < 1:
        raise DeckError(f"cycles must be a positive integer, got {cycles!r}")
    if not isinstance(offset, int) or offset < 10:
        raise DeckError(f"offset must be an integer >= 10 (the power-up is read at offset - 9), got {offset!r}")
    if die is not None and (not isinstance(die, int) or isinstance(die, bool) or die < 1):
        raise DeckError(f"die must be None (nominal) or a positive integer seed, got {die!r}")
    before = tuple(float(b) for b in before)
    if not before or any(not 0 <= b < period for b in before):
        raise DeckError(f"before must hold offsets in [0, period), got {before}")
    if not 0 <= window < period:
        raise DeckError(f"window must lie in [0, period), got {window}")
    if not re.fullmatch(r"[a-z]{2}", corner):
        raise DeckError(f"corner {corner!r} is not a MOS corner section of the kit's library")
    missing = [n for n in [f"{g}_{i}" for g in GATES for i in range(N_ELEMENTS)]
               + [tap_node(k) for k in range(TRIM_TAPS)]
               if not re.search(rf"(?<![\w]){re.escape(n)}(?![\w])", gate_source)]
    if missing:
        raise DeckError(f"gate_source does not name the digital nodes {missing[:4]} ...")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set and no pdk_root was given")
    lib = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    section = corner if die is None else f"{corner}_mm"
    tstop = (offset + cycles) * period + window + 1e-9

    gate_of = {f"{g}_{e}": analog_node(g, i) for i, e in enumerate(NAMES) for g in GATES}
    node = {"vss": "0"}
    node.update({p: f"t{k}" for k, p in enumerate(TAP_PORTS)})
    node.update(gate_of)
    xdut = " ".join(node.get(p, p) for p in BENCH_PORTS)
    out = [f"* inscram co-simulation bench (inscram/cosim/deck.py): the DAC top, {cycles} clocks of "
           f"{_g(period)} s after {offset} reset clocks, corner {corner}, "
           + ("nominal devices" if die is None else f"die {die}"),
           f".lib {lib} {section}", ".include dut.spice",
           f".temp {_g(temp)}", f".options method={method}", "",
           "* Bench: supplies ramped from 0 (uic), the external reference, the load sense sources.",
           f"Vdda vdda 0 PWL(0 0 {_g(RAMP)} {_g(VDDA)})",
           f"Vref vref 0 PWL(0 0 {_g(RAMP)} {_g(VREF)})",
           "Vsp vdda rtp 0",
           "Vsn vdda rtn 0", "",
           "* Gate source (digital nodes <gate>_<element index> and tap_<k>).",
           gate_source.rstrip(), "",
           "* Digital to analog gate levels.",
           f".model dac_sw dac_bridge(out_low=0 out_high={_g(VSW_HIGH)} t_rise={_g(EDGE)} t_fall={_g(EDGE)})",
           f".model dac_swap dac_bridge(out_low=0 out_high={_g(VSWAP_HIGH)} t_rise={_g(EDGE)} "
           f"t_fall={_g(EDGE)})",
           f".model dac_tap dac_bridge(out_low=0 out_high={_g(VDDD)} t_rise={_g(EDGE)} t_fall={_g(EDGE)})"]
    for g in GATES:
        model = "dac_swap" if g in SWAP_GATES else "dac_sw"
        out.append(f"abr_{g} [" + " ".join(f"{g}_{i}" for i in range(N_ELEMENTS)) + "]")
        out.append("+ [" + " ".join(analog_node(g, i) for i in range(N_ELEMENTS)) + f"] {model}")
    out.append("abr_tap [" + " ".join(tap_node(k) for k in range(TRIM_TAPS)) + "]")
    out.append("+ [" + " ".join(f"t{k}" for k in range(TRIM_TAPS)) + "] dac_tap")
    out += ["", "* The DAC top (the bench's copy, dut.spice).", f"Xdut {xdut} {DAC_NAME}"]

    ctl = [".control", "set num_threads=1", "set noaskquit", "set numdgt=12"]
    if die is not None:
        ctl += [f"setseed {die}", "mc_source"]
    ctl += [f"save i(vsp) i(vsn) i(vdda) {SENSE}",
            f"tran {_g(tstep)} {_g(tstop)}" + (f" 0 {_g(tmax)}" if tmax else "") + " uic",
            "let id = i(vsp) - i(vsn)", "let idd = -i(vdda)", f"let sen = {SENSE} - {_g(VREF)}",
            "let npts = length(time)", f"let cycles = {cycles}", f"let nbefore = {len(before)}"]
    ctl += [f"let before_{j} = {_g(b)}" for j, b in enumerate(before)]
    ctl += [f"meas tran pu_early find id at={_g((offset - 9) * period)}",
            f"meas tran pu_late find id at={_g((offset - 1) * period)}",
            f"meas tran sense_end find sen at={_g(offset * period - before[0])}"]
    names = ["cycles", "nbefore"] + [f"before_{j}" for j in range(len(before))] + ["npts"] + list(POWER_UP)
    expr = {"ip": "i(vsp)", "in": "i(vsn)", "id": "id", "idd": "idd"}
    for j, b in enumerate(before):
        for n, t in enumerate(sample_times(cycles, period, offset, b)):
            for q in QUANTITIES:
                ctl.append(f"meas tran {q}_{j}_{n} find {expr[q]} at={_g(t)}")
                names.append(f"{q}_{j}_{n}")
    for n in range(cycles):
        t0 = (offset + n) * period + window
        ctl.append(f"meas tran avg_{n} avg id from={_g(t0)} to={_g(t0 + period)}")
        names.append(f"avg_{n}")
    ctl.append(f'echo "{BEGIN}" > {samples_file}')
    for k in range(0, len(names), 8):
        ctl.append(f"print {' '.join(names[k:k + 8])} >> {samples_file}")
    ctl.append(f'echo "{END}" >> {samples_file}')
    if extra_control:
        ctl.append(extra_control.rstrip())
    ctl += [f'echo "{DONE}"', "quit", ".endc", ".end"]
    return "\n".join(out + [""] + ctl) + "\n"


def write_deck(run_dir, *, deck_name: str = "deck.cir", dut=None, **kw) -> Path:
    """Writes `deck_text(**kw)` to run_dir/deck_name and the bench's copy of the DAC netlist `dut` (default
    cells/dac/inscram_dac.spice; a planted copy in the fault tests) beside it as dut.spice."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    src = Path(dut) if dut is not None else DAC_VIEW
    try:
        prepare_dut(src, run_dir / "dut.src.spice", subckt=DAC_NAME, ports=DAC_PORTS)
    except BenchError as e:
        raise DeckError(str(e)) from None
    (run_dir / "dut.spice").write_text(bench_copy((run_dir / "dut.src.spice").read_text()))
    (run_dir / "dut.src.spice").unlink()
    path = run_dir / deck_name
    path.write_text(deck_text(**kw))
    return path


def read_samples(path, cycles: int, nbefore: int = 1) -> dict:
    """Parses samples.txt with the project's one parser of bench measurements
    (`flow.parse_ngspice.parse_measurements`: markers, every line, every name exactly, finite numbers):
    {"cycles", "before" (tuple), "npts", the power-up figures, per quantity ip in id idd an array
    (nbefore, cycles) in A, and "avg" (cycles,) in A}. `cycles` and `nbefore` are those the deck was
    written with; the file must say the same."""
    names = {"cycles", "nbefore", "npts"} | {f"before_{j}" for j in range(nbefore)} | set(POWER_UP)
    names |= {f"{q}_{j}_{n}" for q in QUANTITIES for j in range(nbefore) for n in range(cycles)}
    names |= {f"avg_{n}" for n in range(cycles)}
    vals = parse_measurements(path, BENCH, names)
    if int(vals["cycles"]) != cycles or int(vals["nbefore"]) != nbefore:
        raise NgspiceOutputError(f"{path}: {int(vals['cycles'])} clocks and {int(vals['nbefore'])} sample points, "
                                 f"{cycles} and {nbefore} expected")
    out = {"cycles": cycles, "before": tuple(vals[f"before_{j}"] for j in range(nbefore)),
           "npts": int(vals["npts"])}
    out.update({k: vals[k] for k in POWER_UP})
    for q in QUANTITIES:
        out[q] = np.array([[vals[f"{q}_{j}_{n}"] for n in range(cycles)] for j in range(nbefore)])
    out["avg"] = np.array([vals[f"avg_{n}"] for n in range(cycles)])
    return out
