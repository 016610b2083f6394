"""The array's benches: its static transfer with DEM off at all 64 codes, with the kit's mismatch.

    decks:   static_deck(corner, seeds)         one ngspice process a corner, a loop over the seeds
             tran_deck(corner, seed[, codes])    the independent check: one transient through the codes
             step_deck(corner, codes)            row.settling's step, nominal devices
    runs:    run_static(dut, corner, seeds, run_dir, timeout) -> {seed: Sample}
             run_tran(dut, corner, seed, run_dir, timeout[, codes]) -> {code: Idiff}
             run_step(dut, corner, run_dir, timeout) -> settling time and waveform
    Each runs on the schematic view or on the extracted netlist of the array (view_parts finds the
    loads and vbn in either).

The bench around `inscram_array` (cells/array/inscram_array.spice): the kit's combined library at the
corner's mismatch section (`tt_mm`, `ss_mm`, `ff_mm`: every device of the array and its bias draws its
mismatch; resistors at their nominal corner), 27 C; Vdda 1.2 V; an ideal 4.8 uA reference into iref
(the reference current is an input until the bias loop exists); and the 144 gate levels, ideal bench
sources until the switch drivers exist: switches 0 / 1.2 V, swap devices 0 / 1.8 V.

Gate levels at a code, DEM off and ISI scrambling off (inscram.model.linearity.dem_off_selection): the
phase-a state of quad switching (the first half of a clock; gb1, gb2, gbo low): a selected element has
ga1 high (its current to node x, then outp through M6), an unselected one ga2 high (node y, then outn),
the auxiliary element gao high (offline, its current to vdda); nswp high and swp low everywhere.

Static deck: for each seed, `setseed <seed>` then `mc_source` draws that die afresh (the same seed draws
the same numbers at every corner, so a list of seeds is the same dice at tt, ss and ff); then an
operating point at each code 0..63, the gate sources moved by `alter` between codes. The solver
options are `klu noopiter`: KLU is about three times as fast as the default solver on the extracted
array's resistor networks, and noopiter goes straight to ngspice's gmin stepping, which every code but
code 0 needed anyway after 100 failed plain Newton iterations (on the schematic as on the extracted
view; a DC sweep of the codes needed it at every point too), about 40 % fewer iterations for the same
solution (the same levels to 7 digits on the extracted array). GMIN_FACTOR sets the step of ngspice's
dynamic gmin stepping (its `gminfactor`, 10 by default): at 4 an extracted sample at tt took 4139
iterations instead of 9632 (18.6 s of CPU instead of 27.7 s; a schematic sample 9.8 s instead of 12.0 s),
every code's Idiff within 4.4e-8 LSB of the default's (5e-11 LSB on the schematic): the same solution
reached in fewer steps (docs/array.md, "Benches"). Idiff(code) = I(outp) - I(outn) is the current through the two loads,
read as the current of each load's body resistor (`@r.xdut.<load>.x0.rbody[i]`, vdda to the output;
`view_parts` finds the two loads and vbn in the schematic or the extracted view). Each sample writes `sample_<seed>` in
the project's measurement format (bench `array_static`): c0..c63 (Idiff, A), ip63 and in63 (the two load
currents at code 63), vop63 and von0 (the low output at each end), vbn and vcas (at code 0), idd63 (the
1.2 V supply current at code 63, the reference included). The log prints `INSCRAM-MC SAMPLE <seed>`
after each sample and `INSCRAM-MC DONE` at the end.

Transient deck (an independent simulation of one die): the same seed and corner, but a different
circuit reading and a different analysis. The DUT copy's two loads are led to two extra ports that the
bench ties to vdda through 0 V sources (Idiff = i(vsp) - i(vsn), the sources' own currents), and one
transient steps the gate sources through the codes (STEP_NS a code, 100 ps edges); Idiff is read
SAMPLE_BEFORE_NS before each step ends. Bench `array_tran`, names c0..c63.
"""
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cells.array.design import (ARRAY_PORTS, BIAS_UNITS, ELEMENTS, IREF_NOMINAL, LOAD_FLOOR_V, NAME, SW_NAME,
                                 USRC_NAME, VDDA, bias_length)
# The cells' gate levels are the cell benches' (switches 0 / 1.2 V, swap devices 0 / 1.8 V).
from cells.unitcell.bench import VSW_HIGH, VSWAP_HIGH
from flow.ngspice_run import (BenchError, fresh_run_dir, kit_lib, logical_lines, prepare_dut,
                              run_ngspice, subckt_span)
from flow.parse_ngspice import (NgspiceOutputError, check_distinct, check_log, check_seed_loop, read_wrdata,
                                parse_measurements)
from flow.parse_ngspice import samples_done as seed_loop_done
from inscram.model.dac import GATES
from inscram.model.linearity import N_CODES, dem_off_selection

ROOT = Path(__file__).resolve().parents[2]
VIEW = ROOT / "cells" / "array" / "inscram_array.spice"
TEMP_C = 27
STATIC = "array_static"
TRAN = "array_tran"
EXTRAS = ("ip63", "in63", "vop63", "von0", "vbn", "vcas", "idd63")
CODE_NAMES = tuple(f"c{c}" for c in range(N_CODES))
STATIC_NAMES = CODE_NAMES + EXTRAS
STEP_NS = 120.0                # transient: one code a step (the slowest tail settles to 5 nA)
SAMPLE_BEFORE_NS = 1.0         # transient: read this long before each step ends
EDGE_NS = 0.1
DONE = "INSCRAM-MC DONE"
GMIN_FACTOR = 4                # ngspice's dynamic gmin stepping factor (module text)
STATIC_OPTIONS = f"klu noopiter gminfactor={GMIN_FACTOR}"
SAMPLE_MARK = re.compile(r"^INSCRAM-MC SAMPLE (\d+)$")

# Plausibility of every sample (a garbled or mis-wired reading fails here, not in the verdict): the two
# load currents at code 63 add up to the full-scale current within this share of 75.6 uA.
SUM_TOLERANCE = 0.15


@dataclass
class Sample:
    seed: int
    idiff: np.ndarray           # A, codes 0..63
    extras: dict


def gate_levels(code: int) -> dict[str, float]:
    """Levels (V) of the 144 gate ports at a code, DEM off, phase a."""
    sel = dem_off_selection()[code]
    lv = {}
    for i, e in enumerate(ELEMENTS):
        online = e != "aux"
        for g in GATES:
            v = 0.0
            if g == "ga1" and online and sel[i]:
                v = VSW_HIGH
            elif g == "ga2" and online and not sel[i]:
                v = VSW_HIGH
            elif g == "gao" and not online:
                v = VSW_HIGH
            elif g == "nswp":
                v = VSWAP_HIGH
            lv[f"{g}_{e}"] = v
    return lv


MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
NOMINAL_SECTIONS = MOS_CORNERS + ("ll", "hh", "hl", "lh")


def lib_section(corner: str, mismatch: bool = True) -> str:
    """The kit library section: `<corner>_mm` (mismatch on) for a MOS corner, or a section without
    mismatch (the MOS corners, and the resistor corners ll, hh, hl, lh, which hold tt MOS)."""
    if mismatch:
        if corner not in MOS_CORNERS:
            raise BenchError(f"no MOS corner {corner!r} with mismatch")
        return f"{corner}_mm"
    if corner not in NOMINAL_SECTIONS:
        raise BenchError(f"no kit section {corner!r}")
    return corner


def _supplies(corner: str, title: str, mismatch: bool = True) -> list[str]:
    """The lines every array deck opens with: title, kit section, the DUT copy, temperature, Vdda and the
    ideal reference current into iref."""
    return [f"* inscram array: {title}",
            f".lib {kit_lib()} {lib_section(corner, mismatch)}",
            ".include dut.spice",
            f".temp {TEMP_C}",
            f"Vdda vdda 0 {VDDA:g}",
            f"Iref vdda iref {IREF_NOMINAL:.6g}"]


def _bench_head(corner: str, title: str, dut_ports: list[str], mismatch: bool = True) -> str:
    return "\n".join(_supplies(corner, title, mismatch) + [f"Xdut {' '.join(dut_ports)} {NAME}"])


# The first lines of every deck's control block: one thread, full precision, no prompt.
CONTROL_HEAD = ["set num_threads=1", "set numdgt=12", "set noaskquit"]


def _check_seeds(seeds) -> list[int]:
    seeds = [int(s) for s in seeds]
    if not seeds or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise BenchError(f"seeds must be distinct positive integers, got {seeds}")
    return seeds


def static_deck(corner: str, seeds, mismatch: bool = True, parts: dict | None = None) -> str:
    """parts: view_parts of the DUT (default: the committed schematic view's)."""
    seeds = _check_seeds(seeds)
    parts = view_parts(VIEW.read_text()) if parts is None else parts
    ports = ["outp", "outn", "vdda", "0", "iref"] + ARRAY_PORTS[5:]
    lv0 = gate_levels(0)
    src = [f"V{p} {p} 0 {lv0[p]:g}" for p in ARRAY_PORTS[5:]]
    rp, rn = (load_current(parts, o) for o in ("outp", "outn"))
    vbn = f"v(xdut.{parts['vbn']})"
    out = "sample_$s"
    # Each op makes a new plot, so every value is printed to the sample's file at once.
    saved = " ".join(f"@r.xdut.{parts['loads'][o][1]}.x0.rbody[i]" for o in ("outp", "outn"))
    body = [f"save {saved} v(outp) v(outn) v(iref) {vbn} i(vdda)",
            f'echo "BEGIN inscram-bench {STATIC}" > {out}',
            "op",
            f"let c0 = {rp} - {rn}",
            "let von0 = v(outn)",
            f"let vbn = {vbn}",
            "let vcas = v(iref)",
            f"print c0 von0 vbn vcas >> {out}"]
    prev = lv0
    for c in range(1, N_CODES):
        lv = gate_levels(c)
        for p in ARRAY_PORTS[5:]:
            if lv[p] != prev[p]:
                body.append(f"alter v{p} dc={lv[p]:g}")
        body.append("op")
        body.append(f"let c{c} = {rp} - {rn}")
        body.append(f"print c{c} >> {out}")
        prev = lv
    body += [f"let ip63 = {rp}", f"let in63 = {rn}", "let vop63 = v(outp)", "let idd63 = -i(vdda)",
             f"print ip63 in63 vop63 idd63 >> {out}",
             f'echo "END inscram-bench {STATIC}" >> {out}',
             'echo "INSCRAM-MC SAMPLE $s"',
             "destroy all", "remcirc"]   # drop the sample's 64 plots and its circuit, or memory grows a sample
    ctrl = [*CONTROL_HEAD,
            f"foreach s {' '.join(map(str, seeds))}",
            "  setseed $s", "  mc_source",
            *["  " + ln for ln in body],
            "end", f'echo "{DONE}"', "quit"]
    return (_bench_head(corner, f"static transfer, DEM off, Monte Carlo at {corner}", ports, mismatch) + "\n"
            + "\n".join(src) + f"\n.options {STATIC_OPTIONS}\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


def _pwl(levels: list[float]) -> str:
    step, edge = STEP_NS * 1e-9, EDGE_NS * 1e-9
    pts = [(0.0, levels[0])]
    for c in range(1, len(levels)):
        if levels[c] != levels[c - 1]:
            pts += [(c * step, levels[c - 1]), (c * step + edge, levels[c])]
    if len(pts) == 1:
        return f"{levels[0]:g}"
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in pts) + ")"


def tran_deck(corner: str, seed: int, codes=None) -> str:
    """The transient through `codes` (default 0..63, in that order), STEP_NS a code; the k-th code's
    reading is named c<code>."""
    (seed,) = _check_seeds([seed])
    codes = list(range(N_CODES)) if codes is None else [int(c) for c in codes]
    if not codes or len(set(codes)) != len(codes) or min(codes) < 0 or max(codes) >= N_CODES:
        raise BenchError(f"codes must be distinct codes 0..{N_CODES - 1}, got {codes}")
    names = [f"c{c}" for c in codes]
    ports = ["outp", "outn", "vdda", "0", "iref"] + ARRAY_PORTS[5:] + ["rtp", "rtn"]
    levels = [gate_levels(c) for c in codes]
    src = [f"V{p} {p} 0 {_pwl([lv[p] for lv in levels])}" for p in ARRAY_PORTS[5:]]
    src += ["Vsp vdda rtp 0", "Vsn vdda rtn 0"]
    step = STEP_NS * 1e-9
    meas = [f"meas tran {n} find v(idm) at={(k + 1) * step - SAMPLE_BEFORE_NS * 1e-9:.6e}"
            for k, n in enumerate(names)]
    ctrl = [*CONTROL_HEAD,
            f"setseed {seed}", "mc_source",
            "save i(vsp) i(vsn)",
            f"tran {EDGE_NS / 2:g}n {len(codes) * step:.6e} 0 1n",
            "let idm = i(vsp) - i(vsn)",
            *meas,
            f'echo "BEGIN inscram-bench {TRAN}" > meas.txt',
            *[f"print {' '.join(names[k:k + 8])} >> meas.txt" for k in range(0, len(names), 8)],
            f'echo "END inscram-bench {TRAN}" >> meas.txt',
            f'echo "{DONE}"', "quit"]
    return (_bench_head(corner, f"transient through {len(codes)} codes, seed {seed}, {corner}", ports) + "\n"
            + "\n".join(src) + "\n.options klu\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


LOAD_MODEL = "sky130_fd_pr__res_high_po_1p41"
BIAS_R_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"


def _base(node: str) -> str:
    """A net's name without the extraction's sub-node suffix (`outp.t30` -> `outp`)."""
    return node.split(".")[0].lower()


def view_parts(text: str) -> dict:
    """Where the benches read the array in one of its views (the schematic, or the extracted netlist):
    {"loads": {"outp": (line index, instance, vdda node's field), "outn": (...)}, "vbn": node} from the
    array subckt's lines. The loads are the two res_high_po_1p41 instances, each between vdda and an
    output (the extraction may write the two ends in either order); vbn is RB's end that is not on
    iref. Each must be found exactly once."""
    lines = logical_lines(text)
    span = subckt_span(lines, NAME)
    loads, rb = {}, []
    for i in range(span[0] + 1, span[1]):
        f = lines[i].split()
        if not f or f[0][0].lower() != "x":
            continue
        model = next((t for t in f[1:] if t.lower().startswith("sky130_fd_pr__")), "").lower()
        if model == LOAD_MODEL:
            ends = [_base(f[1]), _base(f[2])]
            if "vdda" not in ends or not {"outp", "outn"} & set(ends):
                raise BenchError(f"load {f[0]}: not between vdda and an output: {lines[i]!r}")
            k = ends.index("vdda")
            out = ends[1 - k]
            if out in loads:
                raise BenchError(f"two loads on {out}")
            loads[out] = (i, f[0].lower(), 1 + k)
        elif model == BIAS_R_MODEL:
            ends = [_base(f[1]), _base(f[2])]
            if ends.count("iref") != 1:
                raise BenchError(f"bias resistor {f[0]}: not one end on iref: {lines[i]!r}")
            rb.append(f[2 - ends.index("iref")])
    if sorted(loads) != ["outn", "outp"] or len(rb) != 1:
        raise BenchError(f"the array view holds loads on {sorted(loads)} and {len(rb)} bias resistors; "
                         "want one load on each output and one bias resistor")
    return {"loads": loads, "vbn": rb[0].lower()}


def load_current(parts: dict, out: str) -> str:
    """The ngspice expression of the current of `out`'s load from vdda to the output: its body resistor's
    current, negated when the view writes the output end first."""
    _, inst, k = parts["loads"][out]
    i = f"@r.xdut.{inst}.x0.rbody[i]"
    return i if k == 1 else f"(-{i})"


def with_load_ports(text: str) -> str:
    """The array netlist with its two loads' vdda ends led out to new last ports rtp (outp's load) and
    rtn (outn's load). The array's .SUBCKT line and each load's line must be found exactly once."""
    lines = logical_lines(text)
    span = subckt_span(lines, NAME)
    parts = view_parts(text)
    for out, port in (("outp", "rtp"), ("outn", "rtn")):
        i, _, k = parts["loads"][out]
        f = lines[i].split()
        f[k] = port
        lines[i] = " ".join(f)
    lines[span[0]] = lines[span[0]].rstrip() + " rtp rtn"
    return "\n".join(lines) + "\n"


def _prepare(dut, run_dir: Path, extra_ports: bool = False) -> dict:
    fresh_run_dir(run_dir)
    info = prepare_dut(dut, run_dir / "dut.spice", subckt=NAME, ports=ARRAY_PORTS)
    if extra_ports:
        (run_dir / "dut.spice").write_text(with_load_ports((run_dir / "dut.spice").read_text()))
    return info


def read_sample(path, seed: int) -> Sample:
    v = parse_measurements(path, STATIC, STATIC_NAMES)
    s = Sample(seed, np.array([v[n] for n in CODE_NAMES]), {k: v[k] for k in EXTRAS})
    check_sample(s)
    return s


def check_sample(s: Sample) -> None:
    """A sample's plausibility: the two loads at code 63 carry the full scale between them."""
    total = s.extras["ip63"] + s.extras["in63"]
    full = 63 * 1.2e-6
    if abs(total / full - 1) > SUM_TOLERANCE:
        raise NgspiceOutputError(f"seed {s.seed}: the loads carry {total * 1e6:.3f} uA at code 63, not the full "
                                 f"scale {full * 1e6:.1f} uA within {SUM_TOLERANCE:.0%}")


def samples_done(log: Path) -> list[int]:
    """Seeds the log reports finished (progress while ngspice runs)."""
    return seed_loop_done(log, SAMPLE_MARK)


def collect_static(run_dir: Path, seeds) -> dict[int, Sample]:
    """Reads a finished static run: the log must be clean and end with DONE, every seed's file must parse,
    and no two samples may be the same die."""
    run_dir = Path(run_dir)
    check_seed_loop(run_dir, DONE, SAMPLE_MARK, seeds)
    samples = {s: read_sample(run_dir / f"sample_{s}", s) for s in seeds}
    check_distinct({s: smp.idiff for s, smp in samples.items()})
    return samples


def run_static(dut, corner: str, seeds, run_dir, timeout: float, mismatch: bool = True) -> dict[int, Sample]:
    """The static deck run and collected. mismatch=False runs the kit section without mismatch (one seed
    then gives the nominal transfer). The hang guard `timeout` is on the time since the last seed finished."""
    seeds = _check_seeds(seeds)
    run_dir = Path(run_dir)
    _prepare(dut, run_dir)
    parts = view_parts((run_dir / "dut.spice").read_text())
    run_ngspice(static_deck(corner, seeds, mismatch, parts), run_dir, timeout=timeout, deck_name="static.cir",
                label=f"array static {corner}", progress=lambda: len(samples_done(run_dir / "ngspice.log")))
    return collect_static(run_dir, seeds)


def run_tran(dut, corner: str, seed: int, run_dir, timeout: float, codes=None) -> dict[int, float]:
    """The transient's Idiff readings {code: A} through `codes` (default 0..63)."""
    codes = list(range(N_CODES)) if codes is None else [int(c) for c in codes]
    run_dir = Path(run_dir)
    _prepare(dut, run_dir, extra_ports=True)
    log = run_ngspice(tran_deck(corner, seed, codes), run_dir, timeout=timeout, deck_name="tran.cir",
                      label=f"array transient {corner} seed {seed}")
    check_log(log)
    v = parse_measurements(run_dir / "meas.txt", TRAN, [f"c{c}" for c in codes])
    return {c: v[f"c{c}"] for c in codes}


# ----------------------------------------------------------------------------------------------------
# Headroom: the output level below which a cell's current falls, against the outputs' floor
# ----------------------------------------------------------------------------------------------------
COMPLIANCE_DROP = 1e-3         # a cell is saturated while its current is within 0.1 % of its value at 1.0 V
COMPLIANCE = "array_compliance"


def compliance_deck(corner: str) -> str:
    """One weight-4 element of the array view on the array's own bias (RB and the four replica units as in
    inscram_array; the element's four inscram_usrc units on one cm line and its inscram_sw; nominal
    devices), its outp forced by a source, outn at 1.2 V, the element selected (ga1 and nswp high). At
    outp = LOAD_FLOOR_V (the outputs' lowest level at full scale, high resistor corner): the saturation
    margins Vds - V* of the first unit's source M1 and cascode M2 (m1sat, m2sat; V* = 2 ID / gm, the
    measure of cells.unitcell.sizing), and the node
    levels vcm, vcs, vbn, vcas. Then outp is swept from 1.2 V down to 0.2 V: vfloor is the lowest level at
    which the current is still within COMPLIANCE_DROP of its value at 1.0 V."""
    op = lambda d: f"@m.xu1.x{d}.msky130_fd_pr__nfet_01v8_lvt"
    bias = [f"Xrb iref vbn 0 sky130_fd_pr__res_xhigh_po_0p35 l={bias_length():g} mult=1 m=1"]
    bias += [f"Xb{k} vbn vbn iref 0 {USRC_NAME}" for k in range(1, BIAS_UNITS + 1)]
    units = [f"Xu{k} cm vbn iref 0 {USRC_NAME}" for k in range(1, 5)]
    return "\n".join(_supplies(corner, f"output compliance of a weight-4 element at {corner}", mismatch=False) + [
        *bias,
        f"Vo o 0 {LOAD_FLOOR_V:g}",
        f"Vn n 0 {VDDA:g}",
        f"Vhi hi 0 {VSW_HIGH:g}",
        f"Vsw sw 0 {VSWAP_HIGH:g}",
        *units,
        f"Xs o n vdda 0 cm hi 0 0 0 0 0 0 sw {SW_NAME}",
        ".control",
        *CONTROL_HEAD,
        f"save {op('m1')}[vds] {op('m1')}[id] {op('m1')}[gm] {op('m2')}[vds] {op('m2')}[id] {op('m2')}[gm] "
        "v(cm) v(xu1.cs) v(vbn) v(iref) i(vo)",
        "op",
        f"let m1sat = {op('m1')}[vds] - 2*{op('m1')}[id]/{op('m1')}[gm]",
        f"let m2sat = {op('m2')}[vds] - 2*{op('m2')}[id]/{op('m2')}[gm]",
        "let vcm = v(cm)", "let vcs = v(xu1.cs)", "let vbn = v(vbn)", "let vcas = v(iref)",
        f'echo "BEGIN inscram-bench {COMPLIANCE}" > meas.txt',
        "print m1sat m2sat vcm vcs vbn vcas >> meas.txt",
        "dc vo 0.2 1.2 0.005",
        "let io = -i(vo)",
        "let inom = io[160]",
        f"meas dc vfloor when io={1 - COMPLIANCE_DROP:g}*inom cross=last",
        "let icell = inom",
        "print vfloor icell >> meas.txt",
        f'echo "END inscram-bench {COMPLIANCE}" >> meas.txt',
        "quit", ".endc", ".end", ""])


def run_compliance(dut, corner: str, run_dir, timeout: float) -> dict:
    run_dir = Path(run_dir)
    _prepare(dut, run_dir)
    log = run_ngspice(compliance_deck(corner), run_dir, timeout=timeout, deck_name="compliance.cir",
                      label=f"array compliance {corner}")
    check_log(log)
    return parse_measurements(run_dir / "meas.txt", COMPLIANCE, COMPLIANCE_NAMES)


COMPLIANCE_NAMES = ["m1sat", "m2sat", "vcm", "vcs", "vbn", "vcas", "vfloor", "icell"]


# ----------------------------------------------------------------------------------------------------
# The 31 -> 32 step: the code step of row.settling, on a view of the array (nominal devices)
# ----------------------------------------------------------------------------------------------------
STEP_T0_NS = 2.0               # the gate edges start here
STEP_TSTOP_NS = 40.0
STEP_TMAX_PS = 10.0            # fixed largest time step, the cell benches' (cells.unitcell.bench.TMAX)


def step_row() -> tuple[tuple[int, int], float, float]:
    """row.settling's step (from_code, to_code), its band in LSB, and the LSB (A), from the specification."""
    from flow.spec import load_spec
    spec = load_spec()
    lim = spec["binding"]["row.settling"]["limit"]
    return (int(lim["from_code"]), int(lim["to_code"])), float(lim["band_lsb"]), \
        float(spec["definitions"]["lsb_ua"]) * 1e-6


def step_deck(corner: str, codes) -> str:
    """The step between two codes, DEM off, phase a, nominal devices at `corner`: every gate that changes
    ramps over the cell benches' edge (cells.unitcell.bench.EDGE) from STEP_T0_NS; the loads' vdda ends
    are led out through 0 V sources (with_load_ports), so Idiff = i(vsp) - i(vsn) is read from the
    sources, every time point written by wrdata."""
    from cells.unitcell.bench import EDGE
    a, b = (gate_levels(c) for c in codes)
    t0 = STEP_T0_NS * 1e-9
    src = []
    for p in ARRAY_PORTS[5:]:
        if a[p] == b[p]:
            src.append(f"V{p} {p} 0 {a[p]:g}")
        else:
            src.append(f"V{p} {p} 0 PWL(0 {a[p]:g} {t0:.6e} {a[p]:g} {t0 + EDGE:.6e} {b[p]:g})")
    src += ["Vsp vdda rtp 0", "Vsn vdda rtn 0"]
    ports = ["outp", "outn", "vdda", "0", "iref"] + ARRAY_PORTS[5:] + ["rtp", "rtn"]
    ctrl = [*CONTROL_HEAD,
            "save i(vsp) i(vsn)",
            f"tran {STEP_TMAX_PS:g}p {STEP_TSTOP_NS:g}n 0 {STEP_TMAX_PS:g}p",
            "let idm = i(vsp) - i(vsn)",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata wave.txt idm",
            f'echo "{DONE}"', "quit"]
    return (_bench_head(corner, f"step {codes[0]} -> {codes[1]} at {corner}", ports, mismatch=False) + "\n"
            + "\n".join(src) + "\n.options klu\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


def settle_time(t: np.ndarray, i: np.ndarray, t0: float, final: float, band: float) -> float:
    """Time from t0 until |i - final| stays within band: the first time point after the last one outside
    the band (0 when no point after t0 lies outside); a waveform that is outside the band at its end has
    not settled and raises."""
    out = np.abs(i - final) > band
    if out[-1]:
        raise NgspiceOutputError(f"the step has not settled within {band:.3e} A of {final:.6e} A by its end")
    idx = np.nonzero(out & (t >= t0))[0]
    if idx.size == 0:
        return 0.0
    return float(t[idx[-1] + 1] - t0)


def run_step(dut, corner: str, run_dir, timeout: float) -> dict:
    """row.settling's step on a view: its waveform and its settling time to the row's band around the
    final value, {"settle_ns", "initial_a", "final_a", "lsb_a", "band_a", "t_s", "idiff_a"}. The final
    value is the mean of the last nanosecond; the initial one the mean of the nanosecond before the
    edges; the band is the row's band_lsb of the specification's LSB."""
    codes, band_lsb, lsb = step_row()
    run_dir = Path(run_dir)
    _prepare(dut, run_dir, extra_ports=True)
    log = run_ngspice(step_deck(corner, codes), run_dir, timeout=timeout, deck_name="step.cir",
                      label=f"array step {codes[0]}->{codes[1]} {corner}")
    check_log(log)
    if DONE not in log.read_text():
        raise NgspiceOutputError(f"{log}: the step deck did not reach its end")
    w = read_wrdata(run_dir / "wave.txt", ["idm"])
    t, i = w["scale"], w["idm"]
    t0 = STEP_T0_NS * 1e-9
    if t[-1] < STEP_TSTOP_NS * 1e-9 * 0.999:
        raise NgspiceOutputError(f"{run_dir / 'wave.txt'}: ends at {t[-1]:.3e} s, not {STEP_TSTOP_NS} ns")
    final = float(i[t >= t[-1] - 1e-9].mean())
    initial = float(i[(t >= t0 - 1e-9) & (t < t0)].mean())
    band = band_lsb * lsb
    return {"settle_ns": settle_time(t, i, t0, final, band) * 1e9, "initial_a": initial, "final_a": final,
            "lsb_a": lsb, "band_a": band, "t_s": t.tolist(), "idiff_a": i.tolist()}
