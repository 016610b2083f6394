"""The DAC top's benches: full scale against the trim code, the trimmed top at its data codes, and an
independent transient of the full scale.

    decks:  states_deck(lib_line, seeds, table, codes, trims, mismatch, temp_c)   one state sequence a die
            tran_deck(lib_line, code, table)                                    the independent check
    runs:   run_curve(...) -> {seed: FS at trim codes 0..31}
            run_trimmed(...) -> {seed: {'idiff', 'idd'} at the data codes, at each die's trim code}
            run_tran(...) -> {i0a, i63, i0b, sense_min, sense_max}

The bench around `inscram_dac` (cells/dac/inscram_dac.spice): a library section of the project's corner
library (flow/corners.py: a MOS corner crossed with a resistor corner, or a MOS corner with mismatch), 27 C
unless told; Vdda 1.2 V and Vref 0.6 V (the external reference), ideal sources of the bench; the 32 trim
lines t0..t31 at 0 / 1.8 V as the RTL's own decoder gives them for the trim code (the decoder table Icarus
gave, inscram.rtl.trim_table: a patched decoder reaches the analog bench); the 144 gate levels of the
array at the data code, DEM off, phase a (cells.array.bench.gate_levels: ideal bench sources until the
switch drivers exist).

Why transients, not operating points: the kit's res_xhigh_po model carries a voltage coefficient whose
factor turns negative at large voltages across a device; from a node set, by gmin or by source stepping,
and from the previous point of a DC sweep, the DC solver landed on far-off solutions at some trim codes
and dice (the sense line 0.26 to 1.2 V below ground, string nodes at hundreds of volts), which are not
states of the circuit. So each die is reached as the circuit reaches it: the supplies ramp up from zero
(RAMP_US, `uic`), then the bench steps through its states, each held HOLD_US, and reads every figure
SAMPLE_BEFORE_NS before the state ends. The transient runs at RELTOL (1e-5; at the default 1e-3 the
readings scattered by up to 0.15 %); at tt, holding 3 us and 6 us gave the same full scale within 32 ppm
(docs/refloop.md). Every state is also checked: the sense line must sit within SENSE_TOLERANCE of Vref
(the loop regulates), or the die fails.

Stimulus (states_deck): every gate line steps in time through its levels at the states' data codes and
every tap line through its levels at the states' trim codes (plain piecewise-linear sources, EDGE_NS
steps), or the tap lines hold one die's code, set after its `mc_source` by `alter`. Full scale FS = Idiff(63) -
Idiff(0), Idiff = Ip - In the current through the two loads, read as each load's body-resistor current as
the array's bench reads it. Each die writes `states_<seed>` (bench `dac_states`): i<k> (Idiff, A), s<k>
(V(sense) - Vref, V), d<k> (the 1.2 V supply current, A) for state k; the log prints `INSCRAM-DAC SAMPLE
<seed>` after each die and `INSCRAM-DAC DONE` at the end.

Transient deck (the independent check): plain time-stepped sources for the gates (no B sources), the taps
held at one code, the loads' vdda ends led out of the array and the top through two 0 V sources (Idiff =
i(vsp) - i(vsn), the sources' own currents), states held TRAN_HOLD_US, integration by gear. Bench
`dac_tran`: i0a, i63, i0b (Idiff at data code 0, 63, 0), sense_min, sense_max.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from cells.array.bench import CONTROL_HEAD, gate_levels, with_load_ports
from cells.array.design import GATE_PORTS
from cells.dac.design import DAC_PORTS, NAME
from cells.refloop.design import N_TAPS, TAP_PORTS, VDDA, VDDD, VREF
from flow.ngspice_run import (BenchError, fresh_run_dir, instance_line, logical_lines, prepare_dut, run_ngspice,
                              subckt_span)
from flow.parse_ngspice import (NgspiceOutputError, check_distinct, check_log, check_seed_loop,
                                parse_measurements)
from flow.parse_ngspice import samples_done as seed_loop_done
from inscram.rtl.trim_table import tap_lines

ROOT = Path(__file__).resolve().parents[2]
VIEW = ROOT / "cells" / "dac" / "inscram_dac.spice"
TEMP_C = 27
STATES, TRAN = "dac_states", "dac_tran"
DONE = "INSCRAM-DAC DONE"
SAMPLE_MARK = re.compile(r"^INSCRAM-DAC SAMPLE (\d+)$")
SENSE_TOLERANCE = 30e-3        # V: the sense line within this of Vref in every state (the loop regulates).
                               # The op-amp's offset moves it a few mV on a die (its sigma is about 3 mV);
                               # the far-off points the DC solver found sat 0.26 V and more away.
RAMP_US = 2.0                  # supplies from 0 to their levels
HOLD_US = 3.0                  # each state
EDGE_NS = 20.0                 # the steps of the gate and tap lines
SAMPLE_BEFORE_NS = 10.0
RELTOL = 1e-5
MAX_STEP_NS = 50.0
TRAN_HOLD_US = 6.0             # the independent check holds each state twice as long
N_DATA = 64
DATA_CODES = tuple(range(N_DATA))
FS_CODES = (0, N_DATA - 1)
RP, RN = "@r.xdut.xarray.xrlp.x0.rbody[i]", "@r.xdut.xarray.xrln.x0.rbody[i]"
SENSE = "v(xdut.xloop.sense)"
PORTS = ["outp", "outn", "vdda", "0", "vref"] + TAP_PORTS + GATE_PORTS


def tap_levels(table: list[int], code: int) -> dict[str, float]:
    """Levels (V) of t0..t31 for trim code `code`: the RTL decoder's vector for that code."""
    if not 0 <= code < N_TAPS:
        raise BenchError(f"trim code {code} is outside 0..{N_TAPS - 1}")
    if len(table) != N_TAPS:
        raise BenchError(f"the decoder table has {len(table)} codes, not {N_TAPS}")
    return {f"t{t}": (VDDD if b else 0.0) for t, b in enumerate(tap_lines(table[code]))}


def _check_seeds(seeds) -> list[int]:
    seeds = [int(s) for s in seeds]
    if not seeds or len(set(seeds)) != len(seeds) or min(seeds) < 0:
        raise BenchError(f"seeds must be distinct non-negative integers, got {seeds}")
    return seeds


def _time_steps(values: list[float], hold_us: float = HOLD_US) -> str:
    """A source stepping through `values`, value k from RAMP_US + k x hold_us (the first from time 0)."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = (RAMP_US + k * hold_us) * 1e-6
            pts += [(t0, values[k - 1]), (t0 + EDGE_NS * 1e-9, values[k])]
    if len(pts) == 1:
        return f"{values[0]:g}"
    return "PWL(" + " ".join(f"{t:.9e} {v:g}" for t, v in pts) + ")"


def _sample_times(n: int, hold_us: float = HOLD_US) -> list[float]:
    return [(RAMP_US + (k + 1) * hold_us) * 1e-6 - SAMPLE_BEFORE_NS * 1e-9 for k in range(n)]


def _supplies(lib_line: str, title: str, temp_c: float) -> list[str]:
    ramp = RAMP_US * 1e-6
    return [f"* inscram DAC top: {title}", lib_line, ".include dut.spice", f".temp {temp_c:g}",
            f".option reltol={RELTOL:g}", f"Vdda vdda 0 PWL(0 0 {ramp:.6e} {VDDA:g})",
            f"Vref vref 0 PWL(0 0 {ramp:.6e} {VREF:g})"]


def stimulus(table: list[int], codes: list[int], trims: list[int] | None) -> list[str]:
    """Every gate line steps through its levels at the data codes `codes`, every tap line through its
    levels at the trim codes `trims` (one per state), as the RTL decoder gives them; with trims None the tap
    lines stand at 0 V until a die's `alter` lines (tap_alters) set its code."""
    lines = []
    gates = [gate_levels(c) for c in codes]
    for p in GATE_PORTS:
        lines.append(f"V{p} {p} 0 {_time_steps([g[p] for g in gates])}")
    if trims is None:
        lines += [f"V{p} {p} 0 0" for p in TAP_PORTS]
    else:
        taps = [tap_levels(table, c) for c in trims]
        lines += [f"V{p} {p} 0 {_time_steps([tl[p] for tl in taps])}" for p in TAP_PORTS]
    return lines


def tap_alters(table: list[int], code: int) -> list[str]:
    """The `alter` lines that set the tap lines (standing at 0 V) to trim code `code`."""
    return [f"alter v{p} dc={v:g}" for p, v in tap_levels(table, code).items() if v]


def states_names(n: int) -> tuple:
    return tuple(f"{k}{i}" for i in range(n) for k in ("i", "s", "d"))


def states_deck(lib_line: str, seeds, table: list[int], codes: list[int], trims, mismatch: bool,
                temp_c: float = TEMP_C, title: str = "state sequence") -> str:
    """codes: the data code of each state. trims: the trim code of each state (a list, the same for every
    die), or {seed: trim code} held through the sequence."""
    seeds = _check_seeds(seeds)
    n = len(codes)
    per_die = isinstance(trims, dict)
    if per_die:
        if sorted(trims) != sorted(seeds):
            raise BenchError(f"trim codes given for {sorted(trims)}, seeds {sorted(seeds)}")
        for c in trims.values():
            if not 0 <= int(c) < N_TAPS:
                raise BenchError(f"trim code {c} is outside 0..{N_TAPS - 1}")
    elif len(trims) != n:
        raise BenchError(f"{len(trims)} trim codes for {n} states")
    for c in codes:
        if not 0 <= c < N_DATA:
            raise BenchError(f"data code {c} is outside 0..{N_DATA - 1}")
    head = _supplies(lib_line, title, temp_c) + [f"Xdut {' '.join(PORTS)} {NAME}"]
    head += stimulus(table, list(codes), None if per_die else list(trims))
    stop = (RAMP_US + n * HOLD_US) * 1e-6
    meas = []
    for k, t in enumerate(_sample_times(n)):
        meas += [f"meas tran i{k} find v(idm) at={t:.9e}", f"meas tran s{k} find v(sen) at={t:.9e}",
                 f"meas tran d{k} find v(idd) at={t:.9e}"]
    names = states_names(n)
    ctrl = [*CONTROL_HEAD]
    for s in seeds:
        out = f"states_{s}"
        body = ([f"setseed {s}", "mc_source"] if mismatch else [])
        if per_die:
            body += tap_alters(table, int(trims[s]))
        body += [f"save {RP} {RN} {SENSE} i(vdda)", f"tran 10n {stop:.9e} 0 {MAX_STEP_NS:g}n uic",
                 f"let idm = {RP} - {RN}", f"let sen = {SENSE} - {VREF:g}", "let idd = -i(vdda)", *meas,
                 f'echo "BEGIN inscram-bench {STATES}" > {out}',
                 *[f"print {' '.join(names[k:k + 12])} >> {out}" for k in range(0, len(names), 12)],
                 f'echo "END inscram-bench {STATES}" >> {out}', f'echo "INSCRAM-DAC SAMPLE {s}"', "destroy all"]
        if mismatch:
            body.append("remcirc")
        elif s != 0:
            raise BenchError("without mismatch the one sample is seed 0")
        ctrl += body
    ctrl += [f'echo "{DONE}"', "quit"]
    return "\n".join(head) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"


def curve_states() -> tuple[list[int], list[int]]:
    """Data codes 0 and 63 at each trim code 0..31: (codes, trims)."""
    return [c for _ in range(N_TAPS) for c in FS_CODES], [t for t in range(N_TAPS) for _ in FS_CODES]


# -------------------------------------------------------------------------------------- the search
SEARCH = "dac_search"
SEARCH_MARK = re.compile(r"^INSCRAM-DAC SEARCH (\d+) READS (\d+) CODE (\d+)$")
SEARCH_NAMES = ("tcode", "i0", "s0", "d0", "i1", "s1", "d1")


def _search_read(seed: int, at: str, meas: list[str]) -> list[str]:
    """One reading of the search at the code in const vector `at` (a control-language expression), unless
    that code was read before (seen >= 0): the tap lines set to the code through the decoder's levels, a
    transient from the supplies' ramp through data codes 0 and 63, its file search_<seed>_<k> (k the
    reading's count) and its full scale in seen[code]."""
    out = f"search_{seed}_$&nread"
    return [f"let rd = {at}",
            "if seen[rd] < 0",
            *[f"  alter v{p} dc = lv_{p}[rd]" for p in TAP_PORTS],
            f"  save {RP} {RN} {SENSE} i(vdda)",
            f"  tran 10n {(RAMP_US + 2 * HOLD_US) * 1e-6:.9e} 0 {MAX_STEP_NS:g}n uic",
            f"  let idm = {RP} - {RN}", f"  let sen = {SENSE} - {VREF:g}", "  let idd = -i(vdda)",
            *["  " + m for m in meas],
            "  let tcode = rd",
            "  let seen[rd] = i1 - i0",
            f'  echo "BEGIN inscram-bench {SEARCH}" > {out}',
            f"  print {' '.join(SEARCH_NAMES)} >> {out}",
            f'  echo "END inscram-bench {SEARCH}" >> {out}',
            "  let nread = nread + 1",
            "  destroy all",
            "end"]


def search_deck(lib_line: str, seeds, table: list[int], target: float, mismatch: bool,
                temp_c: float = TEMP_C) -> str:
    """The tester's trim search run inside ngspice, one die after another (cells.dac.fs.sar_search is the
    same search in Python, and the run's readings are held against it): bits 4..0 of the trim code in
    turn, a bit kept when the full scale at the trial code is at most `target`; then the code found and
    the next one up are read (those not yet read) and the nearer to the target is chosen, the lower of
    equals. Each reading is a transient of its own from the supplies' ramp with the tap lines held at the
    code (through `alter`, the decoder's level vectors lv_t<k>[code]) and data codes 0 and 63 held
    HOLD_US each: the trimmed deck's stimulus at data codes 0 and 63. The log prints `INSCRAM-DAC SEARCH
    <seed> READS <n> CODE <chosen>` and `INSCRAM-DAC SAMPLE <seed>` after each die."""
    seeds = _check_seeds(seeds)
    if not mismatch and seeds != [0]:
        raise BenchError("without mismatch the one sample is seed 0")
    if not (isinstance(target, float) and 0 < target < 1):
        raise BenchError(f"the search's target must be a full scale in A, got {target!r}")
    levels = [tap_levels(table, c) for c in range(N_TAPS)]
    head = _supplies(lib_line, "the trim search", temp_c) + [f"Xdut {' '.join(PORTS)} {NAME}"]
    gates = [gate_levels(c) for c in FS_CODES]
    head += [f"V{p} {p} 0 {_time_steps([g[p] for g in gates])}" for p in GATE_PORTS]
    head += [f"V{p} {p} 0 0" for p in TAP_PORTS]
    meas = []
    for k, t in enumerate(_sample_times(2)):
        meas += [f"meas tran i{k} find v(idm) at={t:.9e}", f"meas tran s{k} find v(sen) at={t:.9e}",
                 f"meas tran d{k} find v(idd) at={t:.9e}"]
    ctrl = [*CONTROL_HEAD, f"let target = {target:.12e}"]
    ctrl += [f"compose lv_{p} values {' '.join(f'{lv[p]:g}' for lv in levels)}" for p in TAP_PORTS]
    last = N_TAPS - 1
    for s in seeds:
        ctrl += ([f"setseed {s}", "mc_source"] if mismatch else [])
        ctrl += [f"let seen = vector({N_TAPS}) * 0 - 1", "let nread = 0", "let code = 0",
                 f"let bit = {N_TAPS // 2}",
                 "dowhile bit >= 1",
                 *["  " + ln for ln in _search_read(s, "code + bit", meas)],
                 "  if seen[code + bit] <= target", "    let code = code + bit", "  end",
                 "  let bit = bit / 2",
                 "end",
                 *_search_read(s, "code", meas),
                 "let best = code",
                 f"if code < {last}",
                 *["  " + ln for ln in _search_read(s, "code + 1", meas)],
                 "  if abs(seen[code + 1] - target) < abs(seen[code] - target)", "    let best = code + 1", "  end",
                 "end",
                 f'echo "INSCRAM-DAC SEARCH {s} READS $&nread CODE $&best"',
                 f'echo "INSCRAM-DAC SAMPLE {s}"']
        if mismatch:
            ctrl.append("remcirc")
    ctrl += [f'echo "{DONE}"', "quit"]
    return "\n".join(head) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"


def _int_code(v: float, where: str) -> int:
    if not (float(v).is_integer() and 0 <= v < N_TAPS):
        raise NgspiceOutputError(f"{where}: trim code {v!r} is not one of 0..{N_TAPS - 1}")
    return int(v)


def collect_search(run_dir: Path, seeds) -> dict[int, dict]:
    """{seed: {'visited': [(code, FS)] in the order read, 'code': the deck's chosen code, 'idiff', 'idd'
    (at data codes 0 and 63, the chosen code's reading)}}. The log must be clean and complete and report
    every die's search once; each die must hold exactly its n reading files, each of a code not read
    before, every reading regulated; the chosen code must be one of those read."""
    run_dir = Path(run_dir)
    check_seed_loop(run_dir, DONE, SAMPLE_MARK, seeds)
    log = run_dir / "ngspice.log"
    found = {}
    for ln in log.read_text(errors="replace").splitlines():
        m = SEARCH_MARK.match(ln.strip())
        if m:
            s = int(m.group(1))
            if s in found:
                raise NgspiceOutputError(f"{log}: the search of seed {s} reported twice")
            found[s] = (int(m.group(2)), int(m.group(3)))
    if sorted(found) != sorted(seeds):
        raise NgspiceOutputError(f"{log}: searches reported for seeds {sorted(found)}, expected {sorted(seeds)}")
    out = {}
    for s in seeds:
        n, chosen = found[s]
        if (run_dir / f"search_{s}_{n}").exists():
            raise NgspiceOutputError(f"{run_dir}: seed {s} holds more readings than the {n} its search reported")
        visited, by_code = [], {}
        for k in range(n):
            path = run_dir / f"search_{s}_{k}"
            v = parse_measurements(path, SEARCH, SEARCH_NAMES)
            c = _int_code(v["tcode"], str(path))
            if c in by_code:
                raise NgspiceOutputError(f"{path}: trim code {c} read twice")
            check_sense(s, [v["s0"], v["s1"]])
            by_code[c] = v
            visited.append((c, v["i1"] - v["i0"]))
        if chosen not in by_code:
            raise NgspiceOutputError(f"{log}: seed {s}: the chosen code {chosen} was never read")
        v = by_code[chosen]
        out[s] = {"visited": visited, "code": chosen, "idiff": np.array([v["i0"], v["i1"]]),
                  "idd": np.array([v["d0"], v["d1"]])}
    if len(seeds) > 1:
        check_distinct({s: d["idiff"] for s, d in out.items()})
    return out


def run_search(dut, lib_line: str, seeds, table, target: float, run_dir, timeout: float, mismatch: bool,
               temp_c: float = TEMP_C) -> dict[int, dict]:
    """The search deck on `seeds` (collect_search's result)."""
    run_dir = Path(run_dir)
    prepare(dut, run_dir)
    run_ngspice(search_deck(lib_line, seeds, table, target, mismatch, temp_c), run_dir, timeout=timeout,
                deck_name="search.cir", label=f"DAC trim search {run_dir.name}",
                progress=lambda: len(seed_loop_done(run_dir / "ngspice.log", SAMPLE_MARK)))
    return collect_search(run_dir, list(seeds))


# ----------------------------------------------------------------------------------------- transient
def with_dac_load_ports(text: str) -> str:
    """The DAC netlist with the array's two loads led out of the array (rtp, rtn: cells.array.bench's
    with_load_ports) and on through the top: its .SUBCKT line and its array instance each get rtp rtn."""
    lines = logical_lines(with_load_ports(text))
    span = subckt_span(lines, NAME)
    i = instance_line(lines, span, "xarray", NAME)
    f = lines[i].split()
    lines[i] = " ".join(f[:-1] + ["rtp", "rtn", f[-1]])
    lines[span[0]] = lines[span[0]].rstrip() + " rtp rtn"
    return "\n".join(lines) + "\n"


TRAN_NAMES = ("i0a", "i63", "i0b")


def tran_deck(lib_line: str, code: int, table: list[int], temp_c: float = TEMP_C) -> str:
    """The independent check: trim code `code` held, data code 0, 63, 0 (TRAN_HOLD_US each)."""
    seq = [0, N_DATA - 1, 0]
    levels = [gate_levels(c) for c in seq]
    head = _supplies(lib_line, f"transient 0 -> 63 -> 0 at trim code {code}", temp_c)
    head += [".option method=gear", f"Xdut {' '.join(PORTS + ['rtp', 'rtn'])} {NAME}"]
    head += [f"V{p} {p} 0 {_time_steps([lv[p] for lv in levels], TRAN_HOLD_US)}" for p in GATE_PORTS]
    head += [f"V{p} {p} 0 {v:g}" for p, v in tap_levels(table, code).items()]
    head += ["Vsp vdda rtp 0", "Vsn vdda rtn 0"]
    stop = (RAMP_US + len(seq) * TRAN_HOLD_US) * 1e-6
    meas = [f"meas tran {n} find v(idm) at={t:.9e}" for n, t in zip(TRAN_NAMES, _sample_times(3, TRAN_HOLD_US))]
    t_from = RAMP_US * 1e-6 + TRAN_HOLD_US * 1e-6 / 2
    ctrl = [*CONTROL_HEAD, f"save i(vsp) i(vsn) {SENSE}", f"tran 10n {stop:.9e} 0 {MAX_STEP_NS:g}n uic",
            "let idm = i(vsp) - i(vsn)", *meas,
            f"meas tran sense_min min {SENSE} from={t_from:.9e} to={stop:.9e}",
            f"meas tran sense_max max {SENSE} from={t_from:.9e} to={stop:.9e}",
            f'echo "BEGIN inscram-bench {TRAN}" > meas.txt',
            f"print {' '.join(TRAN_NAMES)} sense_min sense_max >> meas.txt",
            f'echo "END inscram-bench {TRAN}" >> meas.txt', f'echo "{DONE}"', "quit"]
    return "\n".join(head) + "\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"


# ---------------------------------------------------------------------------------------------- runs
def prepare(dut, run_dir: Path, load_ports: bool = False) -> dict:
    fresh_run_dir(run_dir)
    info = prepare_dut(dut, run_dir / "dut.spice", subckt=NAME, ports=DAC_PORTS)
    if load_ports:
        (run_dir / "dut.spice").write_text(with_dac_load_ports((run_dir / "dut.spice").read_text()))
    return info


def samples_done(log: Path) -> list[int]:
    """Seeds the log reports finished (progress while ngspice runs)."""
    return seed_loop_done(log, SAMPLE_MARK)


def check_sense(seed: int, errors) -> float:
    """The sense line's largest distance from Vref over a die's states; more than SENSE_TOLERANCE means the
    loop did not regulate: the die fails."""
    worst = max(abs(float(e)) for e in errors)
    if not worst <= SENSE_TOLERANCE:
        raise NgspiceOutputError(f"seed {seed}: the sense line was {worst * 1e3:.2f} mV off Vref in one state "
                                 f"(more than {SENSE_TOLERANCE * 1e3:g} mV): the loop did not regulate")
    return worst


def collect_states(run_dir: Path, seeds, n: int) -> dict[int, dict]:
    """{seed: {'idiff', 'sense', 'idd'}: arrays over the n states}. The log must be clean and complete, every
    die's file must hold exactly its n states, and every state must be regulated."""
    run_dir = Path(run_dir)
    check_seed_loop(run_dir, DONE, SAMPLE_MARK, seeds)
    out = {}
    for s in seeds:
        v = parse_measurements(run_dir / f"states_{s}", STATES, states_names(n))
        d = {k: np.array([v[f"{p}{i}"] for i in range(n)]) for k, p in (("idiff", "i"), ("sense", "s"), ("idd", "d"))}
        check_sense(s, d["sense"])
        out[s] = d
    if len(seeds) > 1:
        check_distinct({s: d["idiff"] for s, d in out.items()})
    return out


def run_states(dut, lib_line: str, seeds, table, codes, trims, run_dir, timeout: float, mismatch: bool,
               temp_c: float = TEMP_C, label: str = "states") -> dict[int, dict]:
    run_dir = Path(run_dir)
    prepare(dut, run_dir)
    run_ngspice(states_deck(lib_line, seeds, table, codes, trims, mismatch, temp_c, label), run_dir,
                timeout=timeout, deck_name="states.cir", label=f"DAC {label} {run_dir.name}",
                progress=lambda: len(seed_loop_done(run_dir / "ngspice.log", SAMPLE_MARK)))
    return collect_states(run_dir, list(seeds), len(codes))


def run_curve(dut, lib_line: str, seeds, table, run_dir, timeout: float, mismatch: bool,
              temp_c: float = TEMP_C) -> dict[int, np.ndarray]:
    """{seed: FS at trim codes 0..31 (A)}."""
    codes, trims = curve_states()
    res = run_states(dut, lib_line, seeds, table, codes, trims, run_dir, timeout, mismatch, temp_c,
                     "full scale against the trim code")
    return {s: d["idiff"][1::2] - d["idiff"][0::2] for s, d in res.items()}


def run_trimmed(dut, lib_line: str, codes: dict, table, run_dir, timeout: float, mismatch: bool,
                temp_c: float = TEMP_C, data_codes=DATA_CODES) -> dict[int, dict]:
    """codes: {seed: trim code}. {seed: {'idiff', 'idd'} at data_codes}."""
    data_codes = list(data_codes)
    res = run_states(dut, lib_line, list(codes), table, data_codes, dict(codes), run_dir, timeout, mismatch,
                     temp_c, "the trimmed top at its data codes")
    return {s: {"idiff": d["idiff"], "idd": d["idd"]} for s, d in res.items()}


def run_tran(dut, lib_line: str, code: int, table, run_dir, timeout: float) -> dict:
    """{i0a, i63, i0b (A), sense_min, sense_max (V)}; the sense line must stay regulated throughout."""
    run_dir = Path(run_dir)
    prepare(dut, run_dir, load_ports=True)
    log = run_ngspice(tran_deck(lib_line, code, table), run_dir, timeout=timeout, deck_name="tran.cir",
                      label=f"DAC transient {run_dir.name}")
    check_log(log)
    v = parse_measurements(run_dir / "meas.txt", TRAN, TRAN_NAMES + ("sense_min", "sense_max"))
    check_sense(0, [v["sense_min"] - VREF, v["sense_max"] - VREF])
    return v
