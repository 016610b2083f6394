"""The unit cell's three test benches in ngspice, and their figures.

    python3 -m cells.unitcell.bench --dut NETLIST --view {schematic,extracted} --corner tt [ss ff] --out DIR
                                    [--jobs N] [--benches ion,steer,settle] [--timeout S]

The DUT netlist must define subckt `unitcell_tile` with ports
outp outn vdda vss vbn vcas ga1 gb1 ga2 gb2 gao gbo swp nswp (checked by name and order). It is copied
into each run folder with its MOS dimensions in the kit's units, as `flow.ngspice_run.prepare_dut`
reads them (its module text says how each unit is chosen).

Benches (the deck templates beside this file, each run by `flow.ngspice_run` in its own run folder under
the corner's folder with HOME set to that folder, one thread, and a hang guard whose expiry is a failure):
- ion:    cell.ion_error = the larger in size of (I/1.2 uA - 1)*100 with outputs held at 0.6 V and 1.2 V.
- steer:  cell.steer_leak = the largest current, in percent of the 1.2 uA bench reference, on an output
          that should carry nothing, over the 12 legal states at both output levels; a state whose
          destination does not carry the cell current within the specification's limits of
          cell.ion_error counts 100 %.
- settle: cell.settle = the largest time, in ns, from the start of a switch edge until the current of
          outp or outn stays within 1 % of 1.2 uA (12 nA) of its value at the end of that half period.

DIR/figures.json (one corner) or DIR/<corner>/figures.json (several) holds
{"view", "corner", "figures": {...}, "detail": {...}}. A bench that fails writes its figure as null and
its message under detail.errors; the process then exits 1. This is the command line that `flow.signoff`
runs for the block (the block's `bench` entry in the specification names this module).
"""
import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from flow import ngspice_run
from flow.ngspice_run import BenchError, fresh_run_dir, kit_lib, ngspice_path, render, run_measured
from flow.parse_ngspice import NgspiceOutputError
from flow.spec import SPEC_FILE, SpecError, block, load_spec

BENCH_DIR = Path(__file__).resolve().parent   # the deck templates ion.cir, steer.cir, settle.cir

SUBCKT = "unitcell_tile"
PORTS = ["outp", "outn", "vdda", "vss", "vbn", "vcas",
         "ga1", "gb1", "ga2", "gb2", "gao", "gbo", "swp", "nswp"]
CORNERS = tuple(load_spec()["blocks"]["unitcell"]["corners"])   # the corners the cell is judged at
BENCHES = ("ion", "steer", "settle")
FIGURE_OF = {"ion": "cell.ion_error", "steer": "cell.steer_leak", "settle": "cell.settle"}

IREF = 1.2e-6          # bench reference current (A), the weight-1 cell's current
VDDA = 1.2             # analog supply (V)
VCAS = 0.85            # cascode gate bias (V); reason: "Unit cell test benches", section "Cascode bias"
VSW_HIGH = 1.2         # switch gate high level (V)
VSWAP_HIGH = 1.8       # swap gate high level (V)
RLOAD = 7.9e3          # settling bench load per output (ohm)
BAND = 0.01 * IREF     # settling band (A)
HALF = 10e-9           # half clock period (s)
EDGE = 100e-12         # gate edge duration (s)
TMAX = 10e-12          # fixed maximum time step of the transient (s)
DEFAULT_TIMEOUT = 1800  # hang guard per ngspice run (s)

# Switching sequence of the settling bench, one entry per half period: (swap state, target).
# Half k is phase a for even k and phase b for odd k. Within each swap state every transition occurs:
# 1->2, 2->1, 1->1, 1->o, o->2, 2->2, 2->o, o->o, o->1, 1->o (swap 0) and o->2, 2->1, 1->2, 2->2, 2->o,
# o->1, 1->1, 1->o, o->o, o->2 (swap 1). The swap state changes only at the edge between the blocks,
# offline to offline, as the ISI scrambling protocol allows (swap toggles only while the cell is offline).
SEQUENCE = ([(0, t) for t in ("1", "2", "1", "1", "o", "2", "2", "o", "o", "1", "o")]
            + [(1, t) for t in ("o", "2", "1", "2", "2", "o", "1", "1", "o", "o", "2")])

STEER_LEVELS = {6: 0.6, 12: 1.2}   # name tag -> output voltage of the steering bench


# ----------------------------------------------------------------------------------------------------
# Switch states
# ----------------------------------------------------------------------------------------------------

def phase_of_half(k: int) -> str:
    return "a" if k % 2 == 0 else "b"


def destination(target: str, swap: int) -> str:
    """Where the cell current goes: node 1 -> outp unswapped, outn swapped; node 2 the opposite;
    offline -> vdda."""
    if target == "o":
        return "vdda"
    if target == "1":
        return "outp" if swap == 0 else "outn"
    if target == "2":
        return "outn" if swap == 0 else "outp"
    raise BenchError(f"unknown target {target!r}")


def gate_levels(phase: str, target: str, swap: int) -> dict[str, float]:
    """Voltage of every switch and swap gate in one state."""
    levels = {g: 0.0 for g in ("ga1", "gb1", "ga2", "gb2", "gao", "gbo")}
    levels[f"g{phase}{target}"] = VSW_HIGH
    levels["swp"] = VSWAP_HIGH if swap else 0.0
    levels["nswp"] = 0.0 if swap else VSWAP_HIGH
    return levels


def steer_states():
    """The 12 legal states: (phase, target, swap)."""
    return [(p, t, sw) for sw in (0, 1) for p in ("a", "b") for t in ("1", "2", "o")]


# ----------------------------------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------------------------------

def gate_sources() -> str:
    """PWL gate sources of the settling sequence: each level change ramps over EDGE from the start of
    the half period."""
    gates = ["ga1", "gb1", "ga2", "gb2", "gao", "gbo", "swp", "nswp"]
    states = [gate_levels(phase_of_half(k), t, sw) for k, (sw, t) in enumerate(SEQUENCE)]
    lines = []
    for g in gates:
        pts = [(0.0, states[0][g])]
        for k in range(1, len(states)):
            old, new = states[k - 1][g], states[k][g]
            if old != new:
                te = k * HALF
                pts += [(te, old), (te + EDGE, new)]
        body = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
        lines.append(f"V{g} {g} 0 PWL({body})")
    return "\n".join(lines)


def edge_blocks() -> str:
    out = []
    for k in range(len(SEQUENCE)):
        tend = (k + 1) * HALF
        out.append(f"meas tran fp_{k} find i(vsp) at={tend:.6e}")
        out.append(f"meas tran fn_{k} find i(vsn) at={tend:.6e}")
        names = [f"fp_{k}", f"fn_{k}"]
        if k >= 1:
            te = k * HALF
            out.append(f"let te = {te:.6e}")
            out.append(f"let tend = {tend:.6e}")
            out.append("let win = (time ge te) and (time le tend)")
            for s, vec in (("p", "i(vsp)"), ("n", "i(vsn)")):
                out.append(f"let viol = win * (abs({vec} - f{s}_{k}) gt band)")
                out.append("let anyv = vecmax(viol)")
                out.append("let lastv = vecmax(time * viol)")
                out.append("let nextv = vecmin(time + (time le lastv))")
                out.append(f"let s{s}_{k} = anyv * (nextv - te)")
                names.append(f"s{s}_{k}")
        out.append("print " + " ".join(names) + " >> meas.txt")
    return "\n".join(out)


def replica_source() -> dict:
    """The decks' replica source XR1: M1's unit size from cells.unitcell.sizing (the generator's too), with
    the generator's diffusion figures (ad = as = 0.29 W, pd = ps = 2 (W + 0.29), nrd = nrs = 0.29 / W);
    fields W_SRC, L_SRC, AD_SRC, PD_SRC, NRD_SRC."""
    from cells.unitcell import sizing
    src = sizing.source_size()
    return {"W_SRC": f"{src.w:g}", "L_SRC": f"{src.l:g}", "AD_SRC": f"{0.29 * src.w:.6g}",
            "PD_SRC": f"{2 * (src.w + 0.29):.6g}", "NRD_SRC": f"{0.29 / src.w:.6g}"}


def deck_fields(dut_name: str, corner: str) -> dict:
    return {"PDK_LIB": str(kit_lib()), "CORNER": corner, "DUT": dut_name, "IREF": f"{IREF:g}",
            "VCAS": f"{VCAS:g}", "VDDA": f"{VDDA:g}", "VSW_HIGH": f"{VSW_HIGH:g}",
            "VSWAP_HIGH": f"{VSWAP_HIGH:g}", "RLOAD": f"{RLOAD:g}", "BAND": f"{BAND:.6e}",
            "TSTEP": f"{TMAX:.6e}", "TSTOP": f"{len(SEQUENCE) * HALF:.6e}", "TMAX": f"{TMAX:.6e}",
            "GATE_SOURCES": gate_sources(), "EDGE_BLOCKS": edge_blocks(), **replica_source()}


def prepare_dut(src, dst) -> dict:
    """The checked copy of a unit cell netlist (subckt unitcell_tile with PORTS) that the decks include."""
    return ngspice_run.prepare_dut(src, dst, subckt=SUBCKT, ports=PORTS)


def run_deck(bench: str, dut, corner: str, run_dir: Path, timeout: float, names) -> dict:
    """Writes the deck and its DUT copy into a fresh run_dir, runs ngspice once, parses its measurements."""
    ngspice_path()
    fresh_run_dir(run_dir)
    dut_info = prepare_dut(dut, run_dir / "dut.spice")
    deck = render(BENCH_DIR, f"{bench}.cir", deck_fields("dut.spice", corner))
    values = run_measured(deck, run_dir, bench=bench, names=names, timeout=timeout)
    return {"values": values, "dut": dut_info}


# ----------------------------------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------------------------------

def ion_limits(spec_file=SPEC_FILE) -> tuple[float, float]:
    """min and max of cell.ion_error from the specification."""
    try:
        fig = block(load_spec(Path(spec_file)), "unitcell")["figures"]["cell.ion_error"]
        lo, hi = float(fig["min"]), float(fig["max"])
    except (SpecError, KeyError, TypeError, ValueError) as e:
        raise BenchError(f"cannot read the limits of cell.ion_error from {spec_file}: {e}") from e
    return lo, hi


ION_NAMES = [f"{q}_vo{v}" for v in ("06", "12") for q in ("ion", "ioth", "vbn")]


def steer_names():
    return [f"st_{p}{t}_sw{sw}_vo{vo}_{port}" for vo in STEER_LEVELS for (p, t, sw) in steer_states()
            for port in ("outp", "outn", "vdda")]


SETTLE_NAMES = ([f"f{s}_{k}" for k in range(len(SEQUENCE)) for s in "pn"]
                + [f"s{s}_{k}" for k in range(1, len(SEQUENCE)) for s in "pn"])


def ion_figure(values: dict) -> tuple[float, dict]:
    err = {v: (values[f"ion_vo{v}"] / IREF - 1.0) * 100.0 for v in ("06", "12")}
    worst = max(err.values(), key=abs)
    detail = {"ion_error_pct_out_0v6": err["06"], "ion_error_pct_out_1v2": err["12"],
              "ion_a_out_0v6": values["ion_vo06"], "ion_a_out_1v2": values["ion_vo12"],
              "other_output_a_out_0v6": values["ioth_vo06"], "other_output_a_out_1v2": values["ioth_vo12"],
              "vbn_v": values["vbn_vo06"], "vcas_v": VCAS, "iref_a": IREF,
              "state": "phase a, node 1, not swapped: current leaves through outp"}
    return worst, detail


def steer_figure(values: dict, limits: tuple[float, float]) -> tuple[float, dict]:
    lo, hi = limits
    states = {}
    worst = -math.inf
    for (p, t, sw) in steer_states():
        dest = destination(t, sw)
        key = f"{p}{t}_sw{sw}"
        rec = {"phase": p, "target": t, "swap": sw, "destination": dest, "levels": {}}
        ok_all = True
        for vo, volts in STEER_LEVELS.items():
            cur = {port: values[f"st_{p}{t}_sw{sw}_vo{vo}_{port}"] for port in ("outp", "outn", "vdda")}
            dest_err = (cur[dest] / IREF - 1.0) * 100.0
            ok = lo <= dest_err <= hi
            quiet = [port for port in ("outp", "outn") if port != dest]
            leaks = {port: abs(cur[port]) / IREF * 100.0 for port in quiet}
            level_worst = max(leaks.values())
            if not ok:
                level_worst = max(level_worst, 100.0)
            worst = max(worst, level_worst)
            ok_all &= ok
            rec["levels"][f"out_{volts:g}v"] = {"currents_a": cur, "destination_error_pct": dest_err,
                                                "destination_ok": ok, "leak_pct": leaks,
                                                "state_figure_pct": level_worst}
        rec["destination_ok"] = ok_all
        states[key] = rec
    detail = {"states": states, "all_destinations_ok": all(r["destination_ok"] for r in states.values()),
              "destination_limits_pct": [lo, hi], "denominator_a": IREF}
    return worst, detail


def settle_figure(values: dict) -> tuple[float, dict]:
    edges = []
    for k in range(1, len(SEQUENCE)):
        (sw0, t0), (sw1, t1) = SEQUENCE[k - 1], SEQUENCE[k]
        edges.append({"edge": k, "t_ns": k * HALF * 1e9,
                      "from": f"{phase_of_half(k - 1)}{t0}_sw{sw0}", "to": f"{phase_of_half(k)}{t1}_sw{sw1}",
                      "settle_outp_ns": values[f"sp_{k}"] * 1e9 + 0.0,
                      "settle_outn_ns": values[f"sn_{k}"] * 1e9 + 0.0,
                      "final_outp_a": values[f"fp_{k}"], "final_outn_a": values[f"fn_{k}"]})
    worst = max(max(e["settle_outp_ns"], e["settle_outn_ns"]) for e in edges)
    detail = {"edges": edges, "initial_outp_a": values["fp_0"], "initial_outn_a": values["fn_0"],
              "band_a": BAND, "load_ohm": RLOAD, "edge_s": EDGE, "tmax_s": TMAX, "half_period_s": HALF}
    return worst, detail


def run_bench(bench: str, dut, corner: str, run_dir: Path, timeout: float, spec_file=SPEC_FILE):
    """Returns (figure, detail) of one bench."""
    if bench == "ion":
        res = run_deck("ion", dut, corner, run_dir, timeout, ION_NAMES)
        fig, det = ion_figure(res["values"])
    elif bench == "steer":
        limits = ion_limits(spec_file)
        res = run_deck("steer", dut, corner, run_dir, timeout, steer_names())
        fig, det = steer_figure(res["values"], limits)
    elif bench == "settle":
        res = run_deck("settle", dut, corner, run_dir, timeout, SETTLE_NAMES)
        fig, det = settle_figure(res["values"])
    else:
        raise BenchError(f"unknown bench {bench!r}")
    det["run_dir"] = str(run_dir)
    det["dut"] = res["dut"]
    return fig, det


def run_corners(dut, view: str, corners, out: Path, benches=BENCHES, jobs: int = 1,
                timeout: float = DEFAULT_TIMEOUT, spec_file=SPEC_FILE) -> dict:
    """Runs every bench at every corner; writes the figure files; returns {corner: result}."""
    out = Path(out)
    single = len(corners) == 1
    dirs = {c: (out if single else out / c) for c in corners}
    tasks = [(c, b) for c in corners for b in benches]

    finished = []

    def one(task):
        c, b = task
        try:
            return task, run_bench(b, dut, c, dirs[c] / b, timeout, spec_file), None
        except (BenchError, NgspiceOutputError, OSError) as e:
            return task, None, f"{type(e).__name__}: {e}"
        finally:
            finished.append(task)
            print(f"progress: {view} {c} {b} deck ended, decks done {len(finished)}/{len(tasks)}\n", end="",
                  flush=True)                                       # one write: the threads' lines stay whole

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(one, tasks))
    results = {}
    for c in corners:
        figures, detail, errors = {}, {}, {}
        for (tc, b), res, err in done:
            if tc != c:
                continue
            if err is None:
                figures[FIGURE_OF[b]] = res[0]
                detail[b] = res[1]
            else:
                figures[FIGURE_OF[b]] = None
                errors[b] = err
        detail["errors"] = errors
        detail["bench"] = {"vcas_v": VCAS, "iref_a": IREF, "vdda_v": VDDA, "switch_high_v": VSW_HIGH,
                           "swap_high_v": VSWAP_HIGH, "temp_c": 27}
        data = {"view": view, "corner": c, "figures": figures, "detail": detail}
        dirs[c].mkdir(parents=True, exist_ok=True)
        (dirs[c] / "figures.json").write_text(json.dumps(data, indent=1) + "\n")
        results[c] = data
    return results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cells.unitcell.bench",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--dut", required=True, help="netlist defining subckt unitcell_tile")
    ap.add_argument("--view", required=True, choices=["schematic", "extracted"])
    ap.add_argument("--corner", required=True, nargs="+", choices=CORNERS)
    ap.add_argument("--out", required=True, type=Path)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (each single-threaded)")
    ap.add_argument("--benches", default=",".join(BENCHES), help="comma-separated subset of ion,steer,settle")
    ap.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT, help="hang guard per ngspice run (s)")
    ap.add_argument("--spec", type=Path, default=SPEC_FILE)
    args = ap.parse_args(argv)
    benches = [b for b in args.benches.split(",") if b]
    bad = [b for b in benches if b not in BENCHES]
    if bad or not benches:
        ap.error(f"unknown benches: {bad}")
    corners = list(dict.fromkeys(args.corner))
    results = run_corners(args.dut, args.view, corners, args.out, benches, args.jobs, args.timeout,
                          args.spec)
    ok = True
    for c, data in results.items():
        for fid, v in data["figures"].items():
            print(f"{args.view} {c} {fid} = {v}")
        for b, err in data["detail"]["errors"].items():
            print(f"{args.view} {c} {b} FAILED: {err}", file=sys.stderr)
            ok = False
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
