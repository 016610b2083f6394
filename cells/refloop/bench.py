"""The reference loop's stability benches, in the closed loop of the DAC top.

    with_probe(text) -> text        the DUT copy with the loop broken between the sense line and the
                                    op-amp's vinp input by Middlebrook's double-injection probe
    with_lc_break(text) -> text     the DUT copy with the same break made by an L/C pair
    with_wire(text) -> text         the DUT copy with vinp joined to the sense line by a 0 V source (the LC
                                    break's power-up copy)
    gft_control(...), loop_figures_control()   the control lines of the two injections and the figures
    powerup_deck(lib, table, trim_code)   the power-up run whose last point is the AC decks' node set
    parse_ic(text) -> {node: V}, nodeset_lines(text) -> lines   wrnodev's .ic lines, read strictly
    loop_deck(lib, table, trim_code) / open_loop_deck(lib, table, trim_code)   the two AC decks
    loop_gain(dut, mos, res='nominal', trim_code=16, *, run_dir, timeout, table=None) -> figures
    open_loop(dut, run_dir, timeout, mos='tt', *, table=None) -> figures
    compare(loop, lc) -> the disagreements between the two readings (empty: they agree)
    loop_limit(spec) -> (floor deg, corners)   the gating figure blocks.refloop.figures.loop.phase_margin
                                    (its min) and blocks.refloop.corners, from spec/inscram.yaml
    judge_loop(per_corner, spec) -> LoopVerdict (ok, limit, worst (corner, PM), problems, rows, lines())

    python3 -m cells.refloop.bench loop [--corners tt,ss,ff,sf,fs] --out DIR [--trim 16] [--timeout S]
        (--corners defaults to the block's corners in the spec) the verdict's lines (one a corner: T0,
        unity-gain frequency, phase margin, gain margin, PASS/FAIL; the worst corner against the floor;
        each problem; PASS/FAIL), the sizing's aim (60 deg, printed as text, not a limit), the run times,
        then the tt open loop and the comparison; at most MAX_PARALLEL (3) ngspice processes at once;
        exit 1 if a run failed, the verdict fails or the two readings disagree.

The verdict. The specification's block `refloop` carries the gating figure loop.phase_margin (a min, in
deg) at its corners; judge_loop passes when exactly those corners are present, each with a unity-gain
crossing and a finite phase margin at least the min. A missing corner, an extra one, a phase margin that
is None, NaN or infinite, and no crossing each fail. The worst is the least phase margin, the first of
equals in the block's corner order. A specification without the figure, its finite min, its unit deg or
the block's corners raises SpecError. The stretch row stretch.opamp_loop gates nothing; the block figure
is the project's own floor and gates. The sizing's aim of 60 deg (cells/refloop/sizing.py holds no
constant for it) is printed beside the verdict as text and judged nowhere.

The circuit is the one the DAC top's benches build (cells/dac/bench.py): `inscram_dac`
(cells/dac/inscram_dac.spice, copied by flow.ngspice_run.prepare_dut), a section `<mos>_<res>` of the
project's corner library (flow/corners.py, written into each run folder), 27 C, Vdda 1.2 V, Vref 0.6 V
(ideal), the trim lines t0..t31 set for the trim code from the decoder table the RTL's own decoder gives
in Icarus (inscram.rtl.trim_table.decoder_table), the 144 gate levels of the array at data code 63 (DEM
off, phase a: cells.array.bench.gate_levels).

Operating point: from the circuit's power-up, not from the DC solver alone. The kit's res_xhigh_po model
(the trim string) carries a voltage coefficient whose factor turns negative at large voltages; from a
rough node set, by gmin or by source stepping, the DC solver landed on far-off solutions (cells/dac/bench.py;
here, by source stepping alone from a rough node set, the sense line 1.2 V below Vref at tt on one view and
0.21 V above it on the next) or stopped at a singular matrix (fs). So each run is two ngspice runs on one
reading of the view:
  1. power-up (powerup_deck, in the run folder's POWERUP_DIR `powerup/`, bench `refloop_powerup`): the
     same DUT copy (the probe with its sources at 0 V; for the LC break, with_wire: the 1 F from `uic` at
     0 V would hold vinp near 0 V through the whole transient, and at tt the sense line ended 281 mV above
     Vref; the wire is the break's DC state and keeps node senseamp), Vdda and Vref ramping from 0 over
     RAMP_US and RELTOL as in cells/dac/bench.py (imported), the tap and gate lines at their levels as DC
     sources, `tran 10n <RAMP_US + SETTLE_US> 0 50n uic`, then `wrnodev nodes.txt` (one `.ic v(node) =
     value` line, 6 significant digits, for every node, internal ones included, at the last point).
     check_powerup: a clean log, the transient at its end, V(sense) - V(vref) at the last point within
     SENSE_TOLERANCE (5 mV), nodes.txt strict (parse_ic: only comments and .ic lines, each node once) and
     holding KEY_NODES at powerup.txt's values. A failure raises before the AC deck is written.
  2. the AC deck (in the run folder) includes those lines as `.nodeset` lines (nodeset.spice) and no
     solver option: plain Newton from the node set, which converges at once (`noopiter`, the former
     option, skips that direct iteration, the node set's use, for gmin or source stepping). It takes an operating point and writes
     V(sense) - Vref and V(pg) to op.txt (bench `refloop_op`); check_op: the sense line within
     SENSE_TOLERANCE of Vref, and the sense line and pg within OP_MATCH_TOLERANCE (1 mV) of the power-up's
     last point; check_no_stepping: no gmin or source stepping note in the log (the op's and each ac's
     own operating point). ngspice ignores a node set on a node the circuit lacks with a warning, which
     check_log fails: the two copies hold the same nodes.

Loop gain (bench `refloop_loop`, file meas.txt). The copy of the netlist (never the view) has, inside
subckt inscram_refloop, the op-amp instance's vinp node renamed `senseamp` and two sources added:

    vinj senseamp sense dc 0 ac 0      (the series voltage injection, + node on the op-amp side)
    iinj 0 sense dc 0 ac 0             (the shunt current injection into the sense line)

Node `senseamp` is the forward side (into the op-amp, on through pg, the pass device, the string); node
`sense` is the return side (the string's sense line, which drives the break). Inside the subckt ngspice
names the sources v.xdut.xloop.vinj and i.xdut.xloop.iinj, and `alter v.xdut.xloop.vinj ac=1` sets the AC
magnitude (ngspice-45). Two AC analyses, 20 points a decade from 1 Hz to 1 GHz, in one ngspice process:
  run 1 (plot ac1), vinj ac 1, iinj ac 0:   Tv = -v(sense) / v(senseamp)
  run 2 (plot ac2), vinj ac 0, iinj ac 1:   ix = -i(vinj)   (ngspice's i(vinj) flows from its + node,
                                               senseamp, through the source to its - node, sense; ix is
                                               the current from sense into the forward side)
                                            ir = 1 - ix     (the rest of the injected 1 A: into the
                                               return side)
                                            Ti = ir / ix
  T = (Tv Ti - 1) / (Tv + Ti + 2)   (Middlebrook's general feedback theorem, equal to Tian's result).

The sign convention on paper: a plain loop whose forward side is an impedance Zin from node senseamp to
ground, and whose return side drives node sense from a source -A v(senseamp) through Zo (negative
feedback: T > 0 at DC when A > 0). Run 1: the current into Zin, v(senseamp)/Zin, comes through Zo:
(-A v(senseamp) - v(sense)) / Zo = v(senseamp) / Zin, so Tv = -v(sense)/v(senseamp) = A + Zo/Zin.
Run 2 (vinj at 0 V: both nodes at v): ix = v/Zin, ir = (v + A v)/Zo, so Ti = ir/ix = (1 + A) Zin/Zo.
Then Tv Ti - 1 = A (1 + (1 + A) Zin/Zo) and Tv + Ti + 2 = (Zin + Zo)((1 + A) Zin + Zo)/(Zin Zo), so
T = A Zin / (Zin + Zo): the loop gain with the forward side loading the return node, no approximation.
With the same Tv and Ti, tu = (Tv Ti - 1)/(Ti + 1) = A is the loop gain without that loading, the
quantity a break that holds the forward input at AC ground (the LC break below) reads. The op-amp's
inverting input is vref and its non-inverting input the sense line: pg rises with the sense line, the pass
current falls, so the sense line falls: T is positive and real at DC. tests/test_refloop_loop.py holds
gft() to the model above and the deck's lines to two toy loops of controlled sources in ngspice.

Figures (meas on |T| in dB and on its phase unwrapped by cph from about 0 deg at 1 Hz): |T| at 1 Hz
(t1_db) and T0 = |T| at 10 Hz (t0_db, the low-frequency plateau: the dominant pole lies well above 10 Hz);
the phase at 1 Hz, which must lie within +-90 deg (a T that is not positive at DC means a loop whose
feedback is not negative or a wrong break: the run raises); the unity-gain frequency (the first fall
through 0 dB; none below 1 GHz, or T0 below 0 dB, fails the measurement and so the run); the phase margin
PM = 180 + phase(T) there; if the phase falls through -180 deg below 1 GHz, that frequency (f180_hz) and
the gain margin GM = -|T| in dB there (gm_db, positive when stable), otherwise both None; and tu's
unity-gain frequency and phase margin (ugf_unloaded_hz, pm_unloaded_deg).

Open loop (bench `refloop_lc`, meas.txt). A second copy with the op-amp's vinp fed from the sense line
through a 1 GH inductor (closed at DC, so the loop sets its own operating point) and held to AC ground by
1 F to vss; `Vref vref 0 dc 0.6 ac 1` (vref reaches only the op-amp's vinn). A(f) = v(pg)/v(vref) is the
op-amp's open-loop gain with its output loaded by the pass devices as in the loop, beta(f) =
v(sense)/v(pg) the return path (pass device, switches, string), T_LC = v(sense)/v(vref) = A beta.
Figures: A0 (dB at 10 Hz), the op-amp's unity-gain frequency, beta0 (dB at 10 Hz), |T_LC| at 10 Hz, its
unity-gain frequency and phase margin. The LC break holds the op-amp's input at AC ground, so the sense
line no longer carries the op-amp's input loading (the input device's gate, against the tap resistance
behind the sense switch; Zo/Zin = (Tv + 1)/(Ti + 1) read at tt on the views of "What was run": 0.004 at
100 kHz, 0.21 at 69 deg at 5.96 MHz (T's unity-gain frequency), 0.46 at 42 deg at 21.1 MHz (f180)): it
reads tu, not T. compare() holds the two benches to each other: T0 and |T_LC| at 10 Hz within 1 dB, A0 +
beta0 within 1 dB of T0, and tu's unity-gain frequency within 15 % of T_LC's. T's own unity-gain frequency
is lower than T_LC's (at tt 5.96 MHz against 6.55 MHz, 9 %): that is the loading, which the closed loop
has and the LC break does not see.

Every failure raises: a netlist where the subckt or the instance is missing or found twice, the
instance's vinp not the sense line, an ngspice error or warning in the log (check_log: a failed meas is
one), a measurement file missing, truncated or holding other names (parse_measurements), a power-up that
did not regulate, did not reach its end or left a nodes file that is garbled, empty or short of a key node,
the sense line off Vref at the operating point or the operating point away from the power-up's, an
operating point that needed stepping, T not positive at DC, and the hang guard `timeout` expiring in
either run (run_ngspice).

What was run: `python3 -m cells.refloop.bench loop --corners tt,ss,ff,sf,fs --out /tmp/loop3_cli2` on the
views of commit 94deace with the op-amp of cells/refloop/inscram_refloop.spice's header (w_in=83.65,
l_in=0.5, w_load=1.05, l_load=2, w_2=8.4, w_bias=21.05, l_bias=1, m_2=4, rbias_l=50.77, cc 34.5x34.5,
rz_l=2.29; pass devices 17.45/4), trim code 16, data code 63, nominal resistors, 27 C; 13 to 14 s a
corner (three corners at once), 28 s in all; exit 0:

     tt  T0  67.3 dB  UGF  5.957 MHz  PM  65.03 deg  GM  12.3 dB  PASS
     ss  T0  69.0 dB  UGF  5.217 MHz  PM  63.47 deg  GM  13.5 dB  PASS
     ff  T0  65.2 dB  UGF  6.670 MHz  PM  66.43 deg  GM  11.2 dB  PASS
     sf  T0  69.9 dB  UGF  4.995 MHz  PM  66.09 deg  GM  13.9 dB  PASS
     fs  T0  61.2 dB  UGF  6.245 MHz  PM  65.20 deg  GM  11.7 dB  PASS
    worst: ss PM 63.47 deg against the floor 45 deg (blocks.refloop.figures.loop.phase_margin): PASS
    phase margin: PASS
    design aim: 60 deg (the sizing's aim), not a limit
    (f180: tt 21.1, ss 19.4, ff 22.5, sf 19.7, fs 21.8 MHz)
    tt open loop (LC break): A0 53.4 dB, op-amp UGF 1.200 MHz, beta0 13.9 dB, |T_LC| 67.3 dB at 10 Hz,
    UGF_LC 6.552 MHz, PM_LC 73.1 deg; tu at tt: UGF 6.617 MHz, PM 73.0 deg; the two readings agree.

At every corner the power-up ended with the sense line 0.18 to 2.86 mV from Vref (fs the farthest), the AC
deck's operating point lay within 1 nV of the power-up's last point on the sense line and pg, and no log
held a stepping note or a singular matrix. The phase margin clears the spec's floor at every corner, and
the sizing's 60 deg aim too (ss the lowest, 63.5 deg).
"""
from __future__ import annotations

import argparse
import concurrent.futures
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from cells.array.bench import CONTROL_HEAD, gate_levels
from cells.array.design import GATE_PORTS
from cells.dac.bench import RAMP_US, RELTOL, TEMP_C, tap_levels
from cells.dac.design import DAC_PORTS
from cells.dac.design import NAME as DAC_NAME
from cells.refloop.design import NAME as LOOP_NAME
from cells.refloop.design import TAP_PORTS, VDDA, VREF
from flow.corners import lib_line as corner_lib_line
from flow.corners import write_corner_lib
from flow.ngspice_run import (BenchError, fresh_run_dir, instance_line, logical_lines, prepare_dut, run_ngspice,
                              subckt_span)
from flow.parse_ngspice import NgspiceOutputError, check_log, parse_float, parse_measurements
from flow.spec import SpecError, block, load_spec
from inscram.rtl.trim_table import decoder_table

ROOT = Path(__file__).resolve().parents[2]
DAC_VIEW = ROOT / "cells" / "dac" / "inscram_dac.spice"
DATA_CODE = 63
TRIM_CODE = 16
AMP = "xamp"
AMP_VINP = 3                    # index of vinp among the op-amp instance's nodes (vdda vss vinn vinp out)
SENSE_NODE, BREAK_NODE = "sense", "senseamp"
AC_LINE = "ac dec 20 1 1e9"
F_LOW, F_T0 = 1.0, 10.0         # Hz: the first point; the frequency of T0, A0, beta0
LC_HENRY, LC_FARAD = 1e9, 1.0
OP, LOOP, LC, POWERUP = "refloop_op", "refloop_loop", "refloop_lc", "refloop_powerup"
OP_NAMES = ("serr", "vpg")
POWERUP_NAMES = ("serr", "vpg", "tend")
LOOP_NAMES = ("t1db", "t0db", "tph1", "ugf", "phugf", "pm", "gmfound", "f180", "gmdb", "ugfu", "pmu")
LC_NAMES = ("a0db", "ugfa", "beta0db", "tlc0db", "ugflc", "phugflc", "pmlc")
MAX_PARALLEL = 3
SENSE_TOLERANCE = 5e-3          # V: the sense line within this of Vref at the operating point (no mismatch)
# The power-up run (its own folder inside the run folder): supplies from 0 over RAMP_US (cells/dac/bench.py),
# then SETTLE_US more; its last point, written by wrnodev, is the AC deck's node set.
POWERUP_DIR = "powerup"
SETTLE_US = 20.0
POWERUP_STOP = (RAMP_US + SETTLE_US) * 1e-6
NODES_FILE, NODESET_FILE = "nodes.txt", "nodeset.spice"
OP_MATCH_TOLERANCE = 1e-3       # V: the AC deck's operating point against the power-up's last point (sense, pg)
WRNODEV_DIGITS_V = 1e-5         # V: wrnodev writes 6 significant digits
# An operating point that needed gmin or source stepping did not start at the power-up's solution.
STEPPING = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)
# compare(): the two readings agree within these
T0_TOL_DB = 1.0
UGF_TOL = 0.15
# The gating figure (spec/inscram.yaml): judge_loop reads its min and the block's corners from the spec.
SPEC_BLOCK, PM_FIGURE = "refloop", "loop.phase_margin"
PM_FIGURE_PATH = f"blocks.{SPEC_BLOCK}.figures.{PM_FIGURE}"
# cells/refloop/sizing.py holds no phase-margin constant: its aim is printed as text beside the verdict.
SIZING_AIM_TEXT = "60 deg (the sizing's aim), not a limit"

NODE = {n: f"xdut.xloop.{n}" for n in ("sense", "senseamp", "pg", "force")}
KEY_NODES = ("vdda", "vref", NODE["sense"], NODE["senseamp"], NODE["pg"], NODE["force"], "xdut.iref")
VINJ, IINJ = "v.xdut.xloop.vinj", "i.xdut.xloop.iinj"


def gft(tv, ti):
    """Middlebrook's general feedback theorem: T from the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


# ------------------------------------------------------------------------------------ the netlist copy
def _rewire(text: str, extra: list[str]) -> str:
    """`text` with the op-amp instance's vinp node (in subckt inscram_refloop) renamed BREAK_NODE and
    `extra` lines added before the subckt's .ends. The subckt and the instance must be found exactly once
    each, the instance's vinp must be the sense line, and BREAK_NODE must not exist in the subckt yet."""
    lines = logical_lines(text)
    start, end = subckt_span(lines, LOOP_NAME)
    amp = instance_line(lines, (start, end), AMP, LOOP_NAME)
    body = range(start + 1, end)
    for i in body:
        toks = [t.lower() for t in lines[i].split()]
        if toks and not toks[0].startswith("*") and BREAK_NODE in toks[1:]:
            raise BenchError(f"node {BREAK_NODE} already exists in subckt {LOOP_NAME}: {lines[i]!r}")
        if toks and toks[0] in {e.split()[0].lower() for e in extra}:
            raise BenchError(f"device {toks[0]} already exists in subckt {LOOP_NAME}")
    toks = lines[amp].split()
    nodes = [t for t in toks[1:-1] if "=" not in t]
    if len(nodes) <= AMP_VINP or nodes[AMP_VINP].lower() != SENSE_NODE:
        raise BenchError(f"instance {AMP}'s node {AMP_VINP + 1} is not {SENSE_NODE}: {lines[amp]!r}")
    toks[1 + AMP_VINP] = BREAK_NODE
    lines[amp] = " ".join(toks)
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def with_probe(text: str) -> str:
    """The netlist with Middlebrook's probe between the sense line and the op-amp's vinp (see the module)."""
    return _rewire(text, [f"vinj {BREAK_NODE} {SENSE_NODE} dc 0 ac 0", f"iinj 0 {SENSE_NODE} dc 0 ac 0"])


def with_lc_break(text: str) -> str:
    """The netlist with the op-amp's vinp fed from the sense line through LC_HENRY, held to AC ground by
    LC_FARAD to vss."""
    return _rewire(text, [f"lbrk {SENSE_NODE} {BREAK_NODE} {LC_HENRY:.6e}",
                          f"cbrk {BREAK_NODE} vss {LC_FARAD:.6e}"])


def with_wire(text: str) -> str:
    """The netlist with the op-amp's vinp joined to the sense line by a 0 V source (the LC break's DC state,
    node BREAK_NODE kept): the LC break's power-up copy."""
    return _rewire(text, [f"vbrk {BREAK_NODE} {SENSE_NODE} dc 0"])


# ---------------------------------------------------------------------------------------------- decks
def _dut_lines(table, trim_code: int) -> list[str]:
    ports = ["outp", "outn", "vdda", "0", "vref"] + TAP_PORTS + GATE_PORTS
    if len(ports) != len(DAC_PORTS):
        raise BenchError(f"{len(ports)} ports for the DAC top's {len(DAC_PORTS)}")
    levels = {**tap_levels(table, trim_code), **gate_levels(DATA_CODE)}
    return [f"Xdut {' '.join(ports)} {DAC_NAME}"] + [f"V{p} {p} 0 {v:g}" for p, v in levels.items()]


def _head(lib: str, title: str, table, trim_code: int, temp_c: float, vref_ac: bool) -> list[str]:
    """The AC decks' circuit: DC supplies, and the node set of the power-up run (NODESET_FILE, in the run
    folder) from which the operating point starts."""
    return ([f"* inscram reference loop: {title}, trim code {trim_code}, data code {DATA_CODE}", lib,
             ".include dut.spice", f".temp {temp_c:g}", f"Vdda vdda 0 {VDDA:g}",
             f"Vref vref 0 dc {VREF:g}" + (" ac 1" if vref_ac else ""), f".include {NODESET_FILE}"]
            + _dut_lines(table, trim_code))


def powerup_deck(lib: str, table, trim_code: int = TRIM_CODE, temp_c: float = TEMP_C) -> str:
    """The power-up run: Vdda and Vref ramp from 0 over RAMP_US (as cells/dac/bench.py's decks), the tap
    and gate lines stand at their levels, `tran ... uic` to POWERUP_STOP at RELTOL; then wrnodev writes
    every node's voltage at the last point to NODES_FILE, and POWERUP's file powerup.txt holds V(sense) -
    V(vref) and V(pg) at the last point and the last point's time (tend)."""
    ramp = RAMP_US * 1e-6
    head = [f"* inscram reference loop: power-up, trim code {trim_code}, data code {DATA_CODE}", lib,
            ".include dut.spice", f".temp {temp_c:g}", f".option reltol={RELTOL:g}",
            f"Vdda vdda 0 PWL(0 0 {ramp:.6e} {VDDA:g})", f"Vref vref 0 PWL(0 0 {ramp:.6e} {VREF:g})",
            *_dut_lines(table, trim_code)]
    ctrl = [*CONTROL_HEAD, f"tran 10n {POWERUP_STOP:.9e} 0 50n uic", f"wrnodev {NODES_FILE}",
            f"let sen = v({NODE['sense']}) - v(vref)", "let last = length(time) - 1",
            "let serr = sen[last]", f"let vpg = v({NODE['pg']})[last]", "let tend = time[last]",
            f'echo "BEGIN inscram-bench {POWERUP}" > powerup.txt',
            f"print {' '.join(POWERUP_NAMES)} >> powerup.txt",
            f'echo "END inscram-bench {POWERUP}" >> powerup.txt', "quit"]
    return "\n".join(head) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"


_IC_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")


def parse_ic(text: str, where: str = "wrnodev file") -> dict[str, float]:
    """{node: V} from the `.ic v(node) = value` lines that ngspice's wrnodev writes. Every line must be a
    comment (`*`) or such a line with a finite number; a node written twice, any other line (a blank one
    too) or no node at all raises."""
    out = {}
    for no, line in enumerate(text.splitlines(), start=1):
        if line.startswith("*"):
            continue
        m = _IC_LINE.match(line)
        if not m:
            raise NgspiceOutputError(f"{where}:{no}: not a comment or an .ic line: {line!r}")
        node = m.group(1).lower()
        if node in out:
            raise NgspiceOutputError(f"{where}:{no}: node {node} written twice")
        out[node] = parse_float(m.group(2), f"{where}:{no} ({node})")
    if not out:
        raise NgspiceOutputError(f"{where}: no node voltages")
    return out


def nodeset_lines(text: str, where: str = "wrnodev file") -> list[str]:
    """wrnodev's `.ic v(node) = value` lines (parse_ic, strict) as `.nodeset v(node)=value` lines."""
    return [f".nodeset v({n})={v:.9g}" for n, v in parse_ic(text, where).items()]


def _op_block() -> list[str]:
    return ["op", f"let serr = v({NODE['sense']}) - {VREF:g}", f"let vpg = v({NODE['pg']})",
            f'echo "BEGIN inscram-bench {OP}" > op.txt', f"print {' '.join(OP_NAMES)} >> op.txt",
            f'echo "END inscram-bench {OP}" >> op.txt']


def _write(bench: str, names) -> list[str]:
    return [f'echo "BEGIN inscram-bench {bench}" > meas.txt', f"print {' '.join(names)} >> meas.txt",
            f'echo "END inscram-bench {bench}" >> meas.txt']


def gft_control(vinj: str, iinj: str, fwd: str, ret: str) -> list[str]:
    """Control lines of the two injections (AC_LINE each: plots ac1 and ac2, so no AC analysis may come
    before them) that leave in plot ac2 the vectors tv, ti, t (Middlebrook's T) and tu (the loop gain
    without the forward side's loading of the return node, (Tv Ti - 1)/(Ti + 1): what a break that holds
    the forward input at AC ground reads). vinj, iinj: the sources' full names (v.xdut.xloop.vinj); fwd,
    ret: the forward and return nodes (vinj's + and - nodes)."""
    return [f"alter {vinj} ac=1", f"alter {iinj} ac=0", AC_LINE,
            f"let tv = -v({ret}) / v({fwd})",
            f"alter {vinj} ac=0", f"alter {iinj} ac=1", AC_LINE,
            f"let ix = -i({vinj})", "let ir = 1 - ix", "let ti = ir / ix", "let tv = ac1.tv",
            "let t = (tv * ti - 1) / (tv + ti + 2)", "let tu = (tv * ti - 1) / (ti + 1)"]


def loop_figures_control() -> list[str]:
    """Control lines that measure LOOP_NAMES on vectors t and tu of the current plot."""
    return ["let tdb = db(t)", "let tph = cph(t) * 180 / pi",
            "let t1db = tdb[0]", "let tph1 = tph[0]",
            f"meas ac t0db find tdb at={F_T0:g}",
            "meas ac ugf when tdb=0 fall=1",
            "meas ac phugf find tph when tdb=0 fall=1",
            "let pm = 180 + phugf",
            "if vecmin(tph) < -180",
            "  meas ac f180 when tph=-180 fall=1",
            "  meas ac tdb180 find tdb when tph=-180 fall=1",
            "  let gmdb = -tdb180", "  let gmfound = 1",
            "else",
            "  let f180 = 0", "  let gmdb = 0", "  let gmfound = 0",
            "end",
            "let tudb = db(tu)", "let tuph = cph(tu) * 180 / pi",
            "meas ac ugfu when tudb=0 fall=1", "meas ac phugfu find tuph when tudb=0 fall=1",
            "let pmu = 180 + phugfu"]


def loop_deck(lib: str, table, trim_code: int = TRIM_CODE, temp_c: float = TEMP_C) -> str:
    ctrl = [*CONTROL_HEAD, *_op_block(), *gft_control(VINJ, IINJ, NODE["senseamp"], NODE["sense"]),
            *loop_figures_control(), *_write(LOOP, LOOP_NAMES), "quit"]
    return ("\n".join(_head(lib, "loop gain by Middlebrook's double injection", table, trim_code, temp_c,
                            False)) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


def open_loop_deck(lib: str, table, trim_code: int = TRIM_CODE, temp_c: float = TEMP_C) -> str:
    s, pg = NODE["sense"], NODE["pg"]
    ctrl = [*CONTROL_HEAD, *_op_block(), AC_LINE,
            f"let a = v({pg}) / v(vref)", f"let beta = v({s}) / v({pg})", f"let tlc = v({s}) / v(vref)",
            "let adb = db(a)", "let betadb = db(beta)", "let tlcdb = db(tlc)", "let tlcph = cph(tlc) * 180 / pi",
            f"meas ac a0db find adb at={F_T0:g}", "meas ac ugfa when adb=0 fall=1",
            f"meas ac beta0db find betadb at={F_T0:g}",
            f"meas ac tlc0db find tlcdb at={F_T0:g}", "meas ac ugflc when tlcdb=0 fall=1",
            "meas ac phugflc find tlcph when tlcdb=0 fall=1", "let pmlc = 180 + phugflc",
            *_write(LC, LC_NAMES), "quit"]
    return ("\n".join(_head(lib, "op-amp open loop by an LC break", table, trim_code, temp_c, True))
            + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


# ----------------------------------------------------------------------------------------------- runs
def _prepare(dut, run_dir: Path, rewire, powerup_rewire, mos: str, res: str, table) -> tuple[str, list[int]]:
    """A fresh run folder with the AC deck's DUT copy (`rewire`) and, in POWERUP_DIR, the power-up's
    (`powerup_rewire`), both from one reading of the view; the corner library; the decoder table."""
    fresh_run_dir(run_dir)
    dst = run_dir / "dut.spice"
    prepare_dut(dut, dst, subckt=DAC_NAME, ports=DAC_PORTS)
    text = dst.read_text()
    dst.write_text(rewire(text))
    (run_dir / POWERUP_DIR).mkdir()
    (run_dir / POWERUP_DIR / "dut.spice").write_text(powerup_rewire(text))
    lib = corner_lib_line(write_corner_lib(run_dir / "corners.lib.spice"), mos, res)
    if table is None:
        table = decoder_table(run_dir=run_dir / "trim_table")
    return lib, table


def check_powerup(pu_dir: Path) -> tuple[dict, dict[str, float]]:
    """The power-up run's files: a clean log, the transient at its end, the sense line within
    SENSE_TOLERANCE of Vref there, and a wrnodev file (strict) that holds KEY_NODES at that point.
    Returns (powerup.txt's figures, {node: V})."""
    pu_dir = Path(pu_dir)
    check_log(pu_dir / "ngspice.log")
    pu = parse_measurements(pu_dir / "powerup.txt", POWERUP, POWERUP_NAMES)
    if not abs(pu["tend"] - POWERUP_STOP) <= 1e-12:
        raise NgspiceOutputError(f"{pu_dir}: the power-up ended at {pu['tend']:.6g} s, not {POWERUP_STOP:.6g} s")
    if not abs(pu["serr"]) <= SENSE_TOLERANCE:
        raise NgspiceOutputError(f"{pu_dir}: after the power-up the sense line is {pu['serr'] * 1e3:+.2f} mV off "
                                 f"Vref (more than {SENSE_TOLERANCE * 1e3:g} mV): the loop does not regulate")
    path = pu_dir / NODES_FILE
    if not path.is_file():
        raise NgspiceOutputError(f"missing file: {path}")
    nodes = parse_ic(path.read_text(), str(path))
    missing = [n for n in KEY_NODES if n not in nodes]
    if missing:
        raise NgspiceOutputError(f"{path}: nodes {missing} missing")
    for node, want in ((NODE["sense"], VREF + pu["serr"]), (NODE["pg"], pu["vpg"])):
        if not abs(nodes[node] - want) <= WRNODEV_DIGITS_V:
            raise NgspiceOutputError(f"{path}: v({node}) = {nodes[node]:g} V, the power-up's last point "
                                     f"{want:g} V: not the last point")
    return pu, nodes


def power_up(run_dir: Path, lib: str, table, trim_code: int, temp_c: float, timeout: float, label: str) -> dict:
    """Runs powerup_deck in run_dir/POWERUP_DIR (its DUT copy put there by _prepare), checks it
    (check_powerup) and writes the node set of its last point to run_dir/NODESET_FILE. Returns powerup.txt's
    figures."""
    run_dir = Path(run_dir)
    pu_dir = run_dir / POWERUP_DIR
    run_ngspice(powerup_deck(lib, table, trim_code, temp_c), pu_dir, timeout=timeout, deck_name="powerup.cir",
                label=f"{label}: power-up")
    pu, _ = check_powerup(pu_dir)
    path = pu_dir / NODES_FILE
    lines = nodeset_lines(path.read_text(), str(path))
    (run_dir / NODESET_FILE).write_text(f"* the power-up's last point ({POWERUP_DIR}/{NODES_FILE})\n"
                                        + "\n".join(lines) + "\n")
    return pu


def check_op(run_dir: Path) -> dict:
    """The operating point's file: the sense line must sit within SENSE_TOLERANCE of Vref, and the sense line
    and pg within OP_MATCH_TOLERANCE of the power-up's last point (run_dir/POWERUP_DIR/powerup.txt)."""
    run_dir = Path(run_dir)
    op = parse_measurements(run_dir / "op.txt", OP, OP_NAMES)
    if not abs(op["serr"]) <= SENSE_TOLERANCE:
        raise NgspiceOutputError(f"{run_dir}: the sense line is {op['serr'] * 1e3:+.2f} mV off Vref (more than "
                                 f"{SENSE_TOLERANCE * 1e3:g} mV): the DC solver found another solution or "
                                 "the loop does not regulate")
    pu = parse_measurements(run_dir / POWERUP_DIR / "powerup.txt", POWERUP, POWERUP_NAMES)
    for name, what in (("serr", "the sense line"), ("vpg", "pg")):
        if not abs(op[name] - pu[name]) <= OP_MATCH_TOLERANCE:
            raise NgspiceOutputError(f"{run_dir}: at the operating point {what} lies "
                                     f"{(op[name] - pu[name]) * 1e3:+.3f} mV from the power-up's last point (more "
                                     f"than {OP_MATCH_TOLERANCE * 1e3:g} mV): the DC solver left the node set")
    return op


def check_no_stepping(log: Path) -> None:
    """An operating point of the AC deck (op, and each ac's own) that needed gmin or source stepping did not
    converge from the power-up's node set: raises."""
    lines = [ln.strip() for ln in Path(log).read_text(errors="replace").splitlines() if STEPPING.search(ln)]
    if lines:
        raise NgspiceOutputError(f"{log}: the operating point needed stepping, not plain Newton from the node "
                                 f"set: {lines[:3]}")


def _checked_run(run_dir: Path, bench: str, names) -> tuple[dict, dict]:
    """(operating point, measurements) of an AC run: its operating point checked against the power-up's, a
    clean log with no stepping, then the measurement file."""
    op = check_op(run_dir)
    check_log(run_dir / "ngspice.log")
    check_no_stepping(run_dir / "ngspice.log")
    return op, parse_measurements(run_dir / "meas.txt", bench, names)


def collect_loop(run_dir: Path) -> dict:
    op, v = _checked_run(Path(run_dir), LOOP, LOOP_NAMES)
    if not -90.0 < v["tph1"] < 90.0:
        raise NgspiceOutputError(f"{run_dir}: T at {F_LOW:g} Hz has phase {v['tph1']:.1f} deg: not positive at "
                                 "DC (the loop's feedback is not negative, or the break is wired wrong)")
    if v["gmfound"] not in (0.0, 1.0):
        raise NgspiceOutputError(f"{run_dir}: gmfound = {v['gmfound']}")
    found = v["gmfound"] == 1.0
    return {"t1_db": v["t1db"], "t0_db": v["t0db"], "phase1_deg": v["tph1"], "ugf_hz": v["ugf"],
            "phase_ugf_deg": v["phugf"], "pm_deg": v["pm"],
            "f180_hz": v["f180"] if found else None, "gm_db": v["gmdb"] if found else None,
            "ugf_unloaded_hz": v["ugfu"], "pm_unloaded_deg": v["pmu"],
            "sense_err_v": op["serr"], "vpg_v": op["vpg"]}


def collect_open_loop(run_dir: Path) -> dict:
    op, v = _checked_run(Path(run_dir), LC, LC_NAMES)
    return {"a0_db": v["a0db"], "ugf_a_hz": v["ugfa"], "beta0_db": v["beta0db"], "tlc0_db": v["tlc0db"],
            "ugf_lc_hz": v["ugflc"], "pm_lc_deg": v["pmlc"], "sense_err_v": op["serr"], "vpg_v": op["vpg"]}


def loop_gain(dut, mos: str, res: str = "nominal", trim_code: int = TRIM_CODE, *, run_dir, timeout: float,
              table=None, temp_c: float = TEMP_C) -> dict:
    """Middlebrook's loop gain of the reference loop in the DAC top (data code 63) at MOS corner `mos`,
    resistor corner `res`: {t1_db, t0_db, phase1_deg, ugf_hz, phase_ugf_deg, pm_deg, f180_hz, gm_db (None
    when the phase stays above -180 deg up to 1 GHz), sense_err_v, vpg_v, seconds, ...}. `table`: the
    decoder table (read from the RTL in run_dir/trim_table when None)."""
    run_dir = Path(run_dir)
    t_start = time.monotonic()
    label = f"loop gain {mos}/{res} trim {trim_code}"
    lib, table = _prepare(dut, run_dir, with_probe, with_probe, mos, res, table)
    power_up(run_dir, lib, table, trim_code, temp_c, timeout, label)
    run_ngspice(loop_deck(lib, table, trim_code, temp_c), run_dir, timeout=timeout, deck_name="loop.cir",
                label=label)
    figs = collect_loop(run_dir)
    figs.update(mos=mos, res=res, trim_code=trim_code, seconds=time.monotonic() - t_start)
    return figs


def open_loop(dut, run_dir, timeout: float, mos: str = "tt", *, res: str = "nominal",
              trim_code: int = TRIM_CODE, table=None, temp_c: float = TEMP_C) -> dict:
    """The op-amp's open loop and the LC-broken loop gain in the DAC top (data code 63): {a0_db, ugf_a_hz,
    beta0_db, tlc0_db, ugf_lc_hz, pm_lc_deg, sense_err_v, vpg_v, seconds, ...}."""
    run_dir = Path(run_dir)
    t_start = time.monotonic()
    label = f"open loop {mos}/{res} trim {trim_code}"
    lib, table = _prepare(dut, run_dir, with_lc_break, with_wire, mos, res, table)
    power_up(run_dir, lib, table, trim_code, temp_c, timeout, label)
    run_ngspice(open_loop_deck(lib, table, trim_code, temp_c), run_dir, timeout=timeout,
                deck_name="open_loop.cir", label=label)
    figs = collect_open_loop(run_dir)
    figs.update(mos=mos, res=res, trim_code=trim_code, seconds=time.monotonic() - t_start)
    return figs


def compare(loop: dict, lc: dict) -> list[str]:
    """Where Middlebrook's reading and the LC break's disagree (same corner and trim code); empty when they
    agree: T0 against |T_LC| at 10 Hz (T0_TOL_DB), A0 + beta0 against T0 (T0_TOL_DB), and the unity-gain
    frequency of the probe's T without the forward side's loading (tu, what the LC break reads) against
    T_LC's (UGF_TOL, relative). The probe's own T (with the op-amp's input loading the sense line) is not
    held to T_LC's unity-gain frequency: the LC break does not see that loading (see the module)."""
    out = []
    if abs(loop["t0_db"] - lc["tlc0_db"]) > T0_TOL_DB:
        out.append(f"T0 {loop['t0_db']:.2f} dB against |T_LC| {lc['tlc0_db']:.2f} dB at {F_T0:g} Hz")
    if abs(lc["a0_db"] + lc["beta0_db"] - loop["t0_db"]) > T0_TOL_DB:
        out.append(f"A0 + beta0 = {lc['a0_db'] + lc['beta0_db']:.2f} dB against T0 {loop['t0_db']:.2f} dB")
    if abs(loop["ugf_unloaded_hz"] / lc["ugf_lc_hz"] - 1) > UGF_TOL:
        out.append(f"unity-gain frequency without the input loading {loop['ugf_unloaded_hz']:.4g} Hz against "
                   f"the LC break's {lc['ugf_lc_hz']:.4g} Hz")
    return out


# ------------------------------------------------------------------------------------------ verdict
def loop_limit(spec: dict) -> tuple[float, list[str]]:
    """(the phase-margin floor in deg, the block's corners) from the specification: PM_FIGURE's `min` in
    block SPEC_BLOCK, and the block's `corners`. A figure that is missing, has no finite min or is not in
    deg, or corners that are missing, empty, repeated or not names, raise SpecError: nothing is judged
    without them."""
    blk = block(spec, SPEC_BLOCK)
    fig = (blk.get("figures") or {}).get(PM_FIGURE)
    if not isinstance(fig, dict):
        raise SpecError(f"no figure {PM_FIGURE_PATH} in the specification")
    if fig.get("unit") != "deg":
        raise SpecError(f"{PM_FIGURE_PATH}: unit {fig.get('unit')!r}, not deg")
    lo = fig.get("min")
    if not _finite(lo):
        raise SpecError(f"{PM_FIGURE_PATH}: min {lo!r} is not a finite number")
    corners = blk.get("corners")
    if (not isinstance(corners, list) or not corners or len(set(corners)) != len(corners)
            or not all(isinstance(c, str) and c for c in corners)):
        raise SpecError(f"blocks.{SPEC_BLOCK}.corners: {corners!r} is not a list of distinct corner names")
    return float(lo), list(corners)


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _fmt(v, scale: float = 1.0, spec: str = ".1f") -> str:
    return format(v / scale, spec) if _finite(v) else f"{v!r}"


@dataclass(frozen=True)
class LoopVerdict:
    """judge_loop's outcome: `ok`; `limit` (deg, the figure's min); `worst` (corner, PM) with the least
    finite phase margin among the block's corners (None when none has one); `problems` (each a reason to
    fail); `rows` (one line a corner)."""
    ok: bool
    limit: float
    worst: tuple[str, float] | None
    problems: tuple[str, ...]
    rows: tuple[str, ...]

    def lines(self) -> list[str]:
        """The corner lines, the worst corner against the floor, each problem, and the verdict."""
        out = list(self.rows)
        if self.worst is None:
            out.append(f"worst: none (no corner has a finite phase margin); floor {self.limit:g} deg "
                       f"({PM_FIGURE_PATH})")
        else:
            c, pm = self.worst
            out.append(f"worst: {c} PM {pm:.2f} deg against the floor {self.limit:g} deg ({PM_FIGURE_PATH}): "
                       + ("PASS" if pm >= self.limit else "FAIL"))
        out += [f"problem: {p}" for p in self.problems]
        out.append("phase margin: PASS" if self.ok else f"phase margin: FAIL ({len(self.problems)} problem"
                   f"{'' if len(self.problems) == 1 else 's'})")
        return out


def judge_loop(per_corner: dict, spec: dict) -> LoopVerdict:
    """The loop-gain figures {corner: loop_gain's figures} against the specification's floor (loop_limit):
    passes when exactly the block's corners are present, each with a unity-gain crossing (ugf_hz a finite
    number above 0) and a finite phase margin (pm_deg) at least the figure's min. A missing corner, a
    corner the block does not list, an entry that is not a figure mapping, a phase margin that is None, NaN
    or infinite, no unity-gain crossing, and a phase margin below the floor are each a problem. The worst
    is the least finite phase margin among the block's corners, the first in the block's corner order of
    equal ones (so the dict's order does not matter). One row a corner (the block's order, then any
    extra): T0 dB, UGF MHz, PM deg, GM dB, PASS/FAIL."""
    limit, corners = loop_limit(spec)
    problems, rows, pms = [], [], {}
    for c in corners + [c for c in per_corner if c not in corners]:
        f = per_corner.get(c)
        mine = []
        if c not in corners:
            mine.append(f"{c}: not a corner of blocks.{SPEC_BLOCK} ({', '.join(corners)})")
        if c not in per_corner:
            problems.append(f"{c}: no figures (the corner is missing)")
            rows.append(f"{c:>3}  missing  FAIL")
            continue
        if not isinstance(f, dict):
            problems.extend(mine + [f"{c}: figures {f!r} are not a mapping"])
            rows.append(f"{c:>3}  no figures  FAIL")
            continue
        pm, ugf = f.get("pm_deg"), f.get("ugf_hz")
        if not (_finite(ugf) and ugf > 0):
            mine.append(f"{c}: no unity-gain crossing (ugf_hz {ugf!r})")
        if not _finite(pm):
            mine.append(f"{c}: phase margin {pm!r} is not a finite number")
        else:
            if c in corners:
                pms[c] = float(pm)
            if pm < limit:
                mine.append(f"{c}: phase margin {pm:.2f} deg below the floor {limit:g} deg")
        gm = f.get("gm_db")
        gm_text = ("GM none" if gm is None and f.get("f180_hz") is None else f"GM {_fmt(gm, spec='5.1f')} dB")
        rows.append(f"{c:>3}  T0 {_fmt(f.get('t0_db'), spec='5.1f')} dB  UGF {_fmt(ugf, 1e6, '6.3f')} MHz  "
                    f"PM {_fmt(pm, spec='6.2f')} deg  {gm_text}  " + ("FAIL" if mine else "PASS"))
        problems.extend(mine)
    worst = None
    for c in corners:                      # strict <: the first of equals in the block's order stays
        if c in pms and (worst is None or pms[c] < worst[1]):
            worst = (c, pms[c])
    return LoopVerdict(ok=not problems, limit=limit, worst=worst, problems=tuple(problems), rows=tuple(rows))


# ------------------------------------------------------------------------------------- command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cells.refloop.bench", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    lp = sub.add_parser("loop", help="loop gain at MOS corners (nominal resistors), judged against the "
                                     "specification's phase-margin floor, and the tt open loop")
    lp.add_argument("--corners", default=None, help="comma-separated; default: the block's corners in the spec")
    lp.add_argument("--out", required=True, type=Path)
    lp.add_argument("--trim", type=int, default=TRIM_CODE)
    lp.add_argument("--dut", type=Path, default=DAC_VIEW)
    lp.add_argument("--timeout", type=float, default=900.0)
    args = ap.parse_args(argv)
    spec = load_spec()
    limit, spec_corners = loop_limit(spec)        # a specification without the figure stops here
    corners = [c for c in args.corners.split(",") if c] if args.corners is not None else spec_corners
    if not corners or len(set(corners)) != len(corners):
        raise BenchError(f"--corners must name distinct corners: {args.corners!r}")
    out = Path(args.out).absolute()
    out.mkdir(parents=True, exist_ok=True)
    table = decoder_table(run_dir=out / "trim_table")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        for c in corners:
            jobs[c] = pool.submit(loop_gain, args.dut, c, "nominal", args.trim, run_dir=out / f"loop_{c}",
                                  timeout=args.timeout, table=table)
        jobs["lc"] = pool.submit(open_loop, args.dut, out / "open_loop_tt", args.timeout, "tt",
                                 trim_code=args.trim, table=table)
        results, errors = {}, {}
        names = {fut: k for k, fut in jobs.items()}
        for n, fut in enumerate(concurrent.futures.as_completed(names), 1):
            k = names[fut]
            try:
                results[k] = fut.result()
            except Exception as e:             # every run is reported; the exit code says one failed
                errors[k] = e
            what = "the tt open loop" if k == "lc" else f"corner {k}"
            print(f"loop progress: {n}/{len(jobs)} runs done ({what}{' FAILED' if k in errors else ''})",
                  flush=True)
    print(f"reference loop in the DAC top, data code {DATA_CODE}, trim code {args.trim}, nominal resistors, "
          f"{TEMP_C} C (Middlebrook, break sense -> op-amp vinp)")
    for c in corners:
        if c in errors:
            print(f"{c:>3}  run FAILED: {errors[c]}")
    verdict = judge_loop({c: results[c] for c in corners if c in results}, spec)
    for line in verdict.lines():
        print(line)
    print(f"design aim: {SIZING_AIM_TEXT}")
    print("run times: " + ", ".join(f"{c} {results[c]['seconds']:.0f} s" for c in corners if c in results))
    if "lc" in results:
        f = results["lc"]
        print(f" tt  open loop (LC break): A0 {f['a0_db']:.1f} dB, op-amp UGF {f['ugf_a_hz'] / 1e6:.3f} MHz, "
              f"beta0 {f['beta0_db']:.1f} dB, |T_LC| {f['tlc0_db']:.1f} dB at {F_T0:g} Hz, "
              f"UGF_LC {f['ugf_lc_hz'] / 1e6:.3f} MHz, PM_LC {f['pm_lc_deg']:.1f} deg  [{f['seconds']:.0f} s]")
        if "tt" in results:
            bad = compare(results["tt"], f)
            t = results["tt"]
            print(f" tt  unity gain: T {t['ugf_hz'] / 1e6:.3f} MHz (PM {t['pm_deg']:.1f} deg), T without the "
                  f"op-amp's input loading {t['ugf_unloaded_hz'] / 1e6:.3f} MHz (PM {t['pm_unloaded_deg']:.1f} deg), "
                  f"T_LC {f['ugf_lc_hz'] / 1e6:.3f} MHz (PM {f['pm_lc_deg']:.1f} deg)")
            print(" tt  Middlebrook against the LC break: " + ("agree" if not bad else "; ".join(bad)))
            if bad:
                errors["compare"] = bad
    else:
        print(f" tt  open loop FAILED: {errors['lc']}")
    return 1 if errors or not verdict.ok else 0


if __name__ == "__main__":
    sys.exit(main())
