"""The HD2 study on the transistors (`make hd2`): a -1 dBFS sine through the RTL in d_cosim and the DAC
top in ngspice on fixed Monte Carlo dice, with DEM off, DEM on, and DEM on with ISI scrambling at the
specification's two N_delay values; HD2, HD3, SFDR and SNDR of Ip - In from a coherent FFT, per die and
state, with the reference model beside it. Printed figures of stretch rows: they gate nothing; a run
that cannot be made or read, a co-simulation check that fails, or a figure that disagrees with its
independent fit fails the study.

    python3 -m inscram.cosim.study run [--dice 1 2 ..] [--points 256] [--states ..] [--jobs J] [--out DIR]
                                       [--dut NETLIST] [--lead 16]
    python3 -m inscram.cosim.study analyse [--out DIR]     the figures again from DIR/results.json

Per die (a seed of the kit's mismatch, the same die `make mc` draws for that seed):
1. its 18 element currents on the same bench (inscram.cosim.elements, trim code 16);
2. one co-simulation a state: `lead` clocks of the sine's last codes, then the `points` codes of the sine
   (spectra.sine_codes: the odd bin nearest 0.091 x points, -1 dBFS), on the LFSR seed
   spectra.lfsr_seed(die). The record is Ip - In averaged over each clock's period (`CosimResult.avg`),
   the quantity the reference model's output is (its period average); the first `lead` clocks are not
   analysed, so the record starts settled and its first clock has the transient from the sine's last code;
3. the model beside it: the die's measured element currents and time constants fitted to the
   co-simulation's own steps (`fit_time_constants`: the difference between each clock's average and its
   settled end value against every element's level step, rising and falling apart), in
   inscram.model.errors.ErrorModel.measured, run on the same trace; and the model's static path (the
   same currents, no transient), so that the transistors' HD2 less the static part shows the dynamic
   (ISI) part on its own (`dyn_hd2`: the harmonic of the record minus the static record).

Every transistor HD2 and SFDR is compared with inscram.model.fit (a least-squares sine and harmonics that
shares no code with the FFT) within FIT_TOLERANCE_DB.
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from flow.parse_ngspice import NgspiceOutputError, check_distinct
from inscram.model import fit
from inscram.model.dac import Dac
from inscram.model.errors import LSB_A, ErrorModel, model_spec, settle_fraction
from inscram.model.spectra import coherent_bin, lfsr_seed, metrics, sine_codes, summarize
from . import elements as E
from . import harness, runner

METRICS = ("hd2", "hd3", "sfdr", "sndr")
LEAD = 16                   # clocks before the record (the sine's last codes)
TRIM = 16
FIT_TOLERANCE_DB = 0.2      # |FFT - least-squares fit| for HD2 and SFDR
FLOOR_DB = -150.0           # below this both readings count as no harmonic at all
MODEL_GAP_DB = 3.0          # transistors against the model: a larger difference is explained in the docs
FULL_SCALE_A = 31.5 * LSB_A  # the amplitude of a 0 dBFS sine of Ip - In
TSTEP = 0.1e-9              # the co-simulations' transient step: the period average converges to 0.007 LSB
                            # between 0.1 and 0.05 ns (at 0.2 ns, 0.023 LSB; docs/cosim.md)


class StudyError(RuntimeError):
    """The study could not be made, read or checked."""


def experiment() -> dict:
    """The specification's experiment: amplitude, bin fraction, points, dice (seeds) and N_delay values."""
    return model_spec()["experiment"]


def states(n_delays=None) -> dict:
    """name -> run options of runner.run."""
    n_delays = experiment()["n_delay"] if n_delays is None else n_delays
    out = {"dem-off": dict(dem=False, isi_scrambling=False, n_delay=16),
           "dem-on": dict(dem=True, isi_scrambling=False, n_delay=16)}
    for nd in n_delays:
        out[f"isi-nd{nd}"] = dict(dem=True, isi_scrambling=True, n_delay=int(nd))
    return out


def stimulus(points: int, lead: int = LEAD) -> tuple[int, np.ndarray, np.ndarray]:
    """(bin, the record's codes, the codes run: `lead` of the sine's last codes, then the record's)."""
    ex = experiment()
    b = coherent_bin(points, float(ex["bin_fraction"]))
    codes = sine_codes(points, b, float(ex["amplitude_dbfs"]))
    if not 0 <= lead <= points:
        raise StudyError(f"lead must lie in 0..{points}, got {lead}")
    return b, codes, np.concatenate([codes[points - lead:], codes])


def model_trace(die: int, state: dict, codes):
    return Dac(dem=state["dem"], isi_scrambling=state["isi_scrambling"], seed=lfsr_seed(die),
               n_delay=state["n_delay"], trim=TRIM).run(codes)


# ------------------------------------------------------------------------------------------ the model
def inverse_settle_fraction(a: float, ts_ns: float) -> float:
    """tau (ns) with (tau / Ts)(1 - exp(-Ts / tau)) = a; 0 for a <= 0. a must be below 1."""
    if not math.isfinite(a):
        raise StudyError(f"settle fraction {a} is not a number")
    if a <= 0:
        return 0.0
    if a >= 0.999:
        raise StudyError(f"settle fraction {a:.4f}: a step that does not settle within a clock")
    lo, hi = 0.0, ts_ns
    f = lambda t: float(settle_fraction(t, ts_ns))
    while f(hi) < a:
        hi *= 2
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < a else (lo, mid)
    return (lo + hi) / 2


def step_columns(em: ErrorModel, trace) -> np.ndarray:
    """The regressors of the time-constant fit, (cycles, 36): element i's level step L_i[n-1] - L_i[n]
    (A) in column i when the model would take its tau_r for that step (rising and not swapped, or falling
    and swapped), in column 18 + i when it would take tau_f; zero where the level holds."""
    lev = em.levels(trace) * LSB_A
    prev = np.vstack([lev[:1], lev[:-1]])
    d = prev - lev
    rising = lev > prev
    take_r = rising != trace.swap
    return np.hstack([np.where(take_r, d, 0.0), np.where(~take_r, d, 0.0)])


CLASSES = {"b0": [0], "b1": [1], "unary": list(range(2, 18))}   # the fit's fallback: one tau a weight class


def groupings() -> dict:
    """The fit's parameters, finest first: per element and direction (36), per weight class and
    direction (6), per direction (2), one for all. Each is a list of groups of the 36 step columns."""
    r, f = list(range(18)), list(range(18, 36))
    return {"element": [[j] for j in range(36)],
            "class": [[j + 18 * k for j in idx] for k in (0, 1) for idx in CLASSES.values()],
            "direction": [r, f], "one": [r + f]}


def fit_time_constants(currents, runs: list, ts_ns: float) -> tuple[np.ndarray, np.ndarray, dict]:
    """Time constants of one die from its co-simulations' own steps. runs: [(trace, avg, end)] with the
    trace of the clocks run and Ip - In averaged over each clock and at its settled end (A). The model
    says avg[n] - end[n] = c + sum_i (L_i[n-1] - L_i[n]) a(tau_i) (a the settle fraction, c one constant:
    the step-independent charge of the quad switching); least squares gives a for every element and
    direction that stepped, whose tau is then inverted; an element and direction that never stepped takes
    the median of those fitted. When the steps do not tell every element apart (a rank-deficient fit),
    the next coarser grouping of `groupings` is fitted instead ("per" says which).
    Returns (tau_r, tau_f) in ns and {"a", "c", "rms_lsb", "fitted", "per"}."""
    em = ErrorModel.measured(currents, 0.0, 0.0, ts_ns=ts_ns)
    X, y = [], []
    for trace, avg, end in runs:
        cols = step_columns(em, trace)[1:]       # the first clock has no step before it
        X.append(cols)
        y.append((np.asarray(avg) - np.asarray(end))[1:])
    X, y = np.vstack(X), np.concatenate(y)
    if not np.isfinite(X).all() or not np.isfinite(y).all():
        raise StudyError("the time-constant fit's inputs are not finite")
    for per, groups in groupings().items():
        G = np.stack([X[:, g].sum(axis=1) for g in groups], axis=1)
        used = np.abs(G).sum(axis=0) > 0
        if used.sum() == 0:
            raise StudyError("no element stepped in the runs: no time constant can be fitted")
        A = np.hstack([G[:, used], np.ones((len(y), 1))])
        sol, _, rank, _ = np.linalg.lstsq(A, y, rcond=None)
        if rank == A.shape[1]:
            break
    else:
        raise StudyError(f"the time-constant fit is rank deficient even with one tau ({rank} of {A.shape[1]})")
    ag = np.full(len(groups), np.nan)
    ag[used] = sol[:-1]
    tg = np.array([inverse_settle_fraction(float(v), ts_ns) if u else np.nan for v, u in zip(ag, used)])
    tg[~used] = float(np.median(tg[used]))
    taus = np.empty(36)
    for g, t in zip(groups, tg):
        taus[g] = t
    resid = y - A @ sol
    return taus[:18], taus[18:], {"a": ag.tolist(), "c": float(sol[-1]), "fitted": int(used.sum()), "per": per,
                                   "rms_lsb": float(np.sqrt(np.mean(resid ** 2)) / LSB_A)}


# ---------------------------------------------------------------------------------------- the figures
def power_db(y, bin_: int) -> np.ndarray:
    """Single-sided power of each bin 0..N/2 in dB relative to a 0 dBFS sine (DC set to -inf)."""
    p = metrics(y, bin_)["power"]
    with np.errstate(divide="ignore"):
        return 10 * np.log10(p / (FULL_SCALE_A ** 2 / 2))


def dyn_hd2(record, static, bin_: int) -> float:
    """HD2 (dBc) of the record's dynamic part alone: the power of (record - static) at the second
    harmonic's bin over the record's fundamental."""
    m = metrics(record, bin_)
    n, h2 = len(record), m["hd2_bin"]
    x = np.fft.rfft(np.asarray(record, dtype=float) - np.asarray(static, dtype=float)) / n
    p = abs(x[h2]) ** 2 * (1 if h2 == n // 2 else 2)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(p / m["power"][bin_]))


def check_fit(record, bin_: int, m: dict) -> dict:
    """HD2 and SFDR of the FFT against the independent least-squares fit; raises StudyError beyond
    FIT_TOLERANCE_DB (a harmonic below FLOOR_DB in both counts as none). Returns the fit's figures."""
    f = fit.fit_harmonics(record, bin_, k_max=3)
    hd2_fit = f["hd2"]
    if not (m["hd2"] < FLOOR_DB and hd2_fit < FLOOR_DB) and not abs(m["hd2"] - hd2_fit) <= FIT_TOLERANCE_DB:
        raise StudyError(f"HD2 {m['hd2']:.3f} dBc from the FFT, {hd2_fit:.3f} dBc from the fit")
    sfdr_fit = fit.fit_spur_db(record, bin_, m["spur_bin"])
    if m["spur_bin"] == len(record) // 2:
        sfdr_fit -= 10 * math.log10(2)          # a Nyquist tone's power is a^2, a sine's A^2 / 2
    if not abs(m["sfdr"] - sfdr_fit) <= FIT_TOLERANCE_DB:
        raise StudyError(f"SFDR {m['sfdr']:.3f} dB from the FFT (spur bin {m['spur_bin']}), {sfdr_fit:.3f} dB "
                         "from the fit")
    return {"hd2": hd2_fit, "sfdr": sfdr_fit}


def spread(values) -> dict:
    """Median, least and greatest over dice."""
    med, lo, hi = summarize(values)
    return {"median": med, "min": lo, "max": hi}


# ------------------------------------------------------------------------------------ results' reader
def check_results(data: dict) -> None:
    """A results document must hold every die in every state with `points` finite samples in each
    record, and the dice must differ (two dice with the same element currents: a die that did not take)."""
    try:
        dice, names, points = list(data["dice"]), list(data["states"]), int(data["points"])
        runs, elems = data["runs"], data["elements"]
    except (KeyError, TypeError, ValueError) as e:
        raise StudyError(f"results: missing or unreadable field: {e}") from None
    currents = {}
    for d in dice:
        cur = elems.get(str(d))
        if cur is None:
            raise StudyError(f"results: die {d} has no element currents")
        currents[d] = _numbers(cur, 18, f"die {d}'s element currents")
        for s in names:
            r = runs.get(f"{d}/{s}")
            if r is None:
                raise StudyError(f"results: die {d} has no run in state {s}")
            for q in ("avg", "end"):
                _numbers(r.get(q), points, f"die {d} {s} record {q}")
    try:
        check_distinct(currents)
    except NgspiceOutputError as e:
        raise StudyError(f"element currents: {e} (a die that did not take)") from None


def _numbers(v, n: int, what: str) -> np.ndarray:
    if not isinstance(v, list):
        raise StudyError(f"{what}: not a list of numbers")
    if len(v) != n:
        raise StudyError(f"{what}: {len(v)} samples, {n} expected (a truncated recording)")
    try:
        a = np.array([float(x) for x in v])
    except (TypeError, ValueError):
        raise StudyError(f"{what}: a sample is not a number (garbled)") from None
    if not np.isfinite(a).all():
        raise StudyError(f"{what}: a sample is not finite (garbled)")
    return a


# ----------------------------------------------------------------------------------------- the study
def run_study(dice, points: int, names, out: Path, jobs: int, dut=None, lead: int = LEAD,
              progress=print) -> dict:
    """Runs every die's element bench and co-simulations (jobs at once) and returns the results document
    (the records and element currents; `analyse` makes the figures)."""
    all_states = states()
    bad = [s for s in names if s not in all_states]
    if bad:
        raise StudyError(f"no state {bad}; the states are {list(all_states)}")
    bin_, _, codes = stimulus(points, lead)
    out.mkdir(parents=True, exist_ok=True)
    data = {"dice": list(dice), "states": list(names), "points": points, "lead": lead, "bin": bin_,
            "trim": TRIM, "dut": str(dut) if dut else None, "runs": {}, "elements": {}, "element_info": {}}
    total = len(dice) * (1 + len(names))
    done, t0 = [0], time.monotonic()

    def tick(what):
        done[0] += 1
        progress(f"hd2 progress: {done[0]}/{total} runs ({what}, {time.monotonic() - t0:.0f} s)")

    def bench(d):
        return d, E.measure(d, corner="tt", trim=TRIM, dut=dut, run_dir=out / "elements" / f"die{d}")

    def cosim(d, s, ec):
        st = all_states[s]
        res = runner.run(codes, dem=st["dem"], isi_scrambling=st["isi_scrambling"], seed=lfsr_seed(d),
                          n_delay=st["n_delay"], trim=TRIM, corner="tt", die=d, dut=dut, elements=ec,
                          run_dir=out / "runs" / f"die{d}_{s}", check_result=False, tstep=TSTEP)
        return d, s, res

    errors = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        pending = {pool.submit(bench, d) for d in dice}
        while pending:
            fut = next(as_completed(pending))
            pending.remove(fut)
            try:
                r = fut.result()
            except (harness.CosimError, E.ElementError, OSError, ValueError) as e:
                errors.append(str(e))
                tick("failed")
                continue
            if len(r) == 2:
                d, ec = r
                data["elements"][str(d)] = ec.currents.tolist()
                data["element_info"][str(d)] = {"closure_lsb": ec.closure_lsb, "offset_lsb": ec.offset_lsb,
                                                "settle_lsb": ec.settle_lsb, "seconds": ec.seconds,
                                                "run_dir": ec.run_dir}
                tick(f"die {d} element currents")
                pending |= {pool.submit(cosim, d, s, ec) for s in names}
            else:
                d, s, res = r
                failed = {k: v for k, v in res.checks.items() if v is not None}
                data["runs"][f"{d}/{s}"] = {"avg": res.avg[lead:].tolist(), "end": res.idiff[lead:].tolist(),
                                            "avg_all": res.avg.tolist(), "end_all": res.idiff.tolist(),
                                            "path": res.path, "seconds": res.seconds, "ok": res.ok,
                                            "failed": failed, "run_dir": str(res.run_dir),
                                            "worst_lsb": float(np.abs(res.error_lsb).max())}
                if not res.ok:
                    errors.append(f"die {d} {s}: co-simulation checks failed: {failed}")
                tick(f"die {d} {s}")
    data["wall_s"] = time.monotonic() - t0
    if errors:
        raise StudyError("; ".join(errors))
    return data


def analyse(data: dict) -> dict:
    """The figures of every die and state: transistors, the model beside them, the static path and the
    dynamic part; the fit checks (raise StudyError on a disagreement)."""
    check_results(data)
    bin_, points, lead = int(data["bin"]), int(data["points"]), int(data["lead"])
    _, _, codes = stimulus(points, lead)
    ts_ns = float(model_spec()["clock_period_ns"])
    all_states = states()
    per = {}
    taus = {}
    for d in data["dice"]:
        cur = np.array(data["elements"][str(d)])
        traces = {s: model_trace(d, all_states[s], codes) for s in data["states"]}
        runs = [(traces[s], data["runs"][f"{d}/{s}"]["avg_all"], data["runs"][f"{d}/{s}"]["end_all"])
                for s in data["states"]]
        tau_r, tau_f, info = fit_time_constants(cur, runs, ts_ns)
        taus[str(d)] = {"tau_r": tau_r.tolist(), "tau_f": tau_f.tolist(), **info}
        em = ErrorModel.measured(cur, tau_r, tau_f, ts_ns=ts_ns)
        em0 = ErrorModel.measured(cur, 0.0, 0.0, ts_ns=ts_ns)
        for s in data["states"]:
            rec = np.array(data["runs"][f"{d}/{s}"]["avg"])
            model = em.output_a(traces[s])[lead:]
            static = em0.output_a(traces[s])[lead:]
            m = metrics(rec, bin_)
            f = check_fit(rec, bin_, m)
            mm, ms = metrics(model, bin_), metrics(static, bin_)
            per[f"{d}/{s}"] = {**{k: m[k] for k in METRICS}, "spur_bin": m["spur_bin"],
                               "fit_hd2": f["hd2"], "fit_sfdr": f["sfdr"],
                               **{f"model_{k}": mm[k] for k in METRICS},
                               "static_hd2": ms["hd2"], "dyn_hd2": dyn_hd2(rec, static, bin_)}
    summary = {}
    for s in data["states"]:
        rows = [per[f"{d}/{s}"] for d in data["dice"]]
        summary[s] = {k: spread([r[k] for r in rows]) for k in METRICS + ("model_hd2", "static_hd2", "dyn_hd2")}
    return {"per": per, "summary": summary, "taus": taus}


def _f(x: float) -> str:
    return f"{x:7.1f}" if math.isfinite(x) else f"{x!s:>7}"


def table(data: dict, fig: dict) -> list[str]:
    lines = [f"die  state        HD2    HD3   SFDR   SNDR | model HD2  diff | static HD2  dynamic HD2   (dBc, dB;"
             f" {data['points']} points, bin {data['bin']})"]
    for d in data["dice"]:
        for s in data["states"]:
            r = fig["per"][f"{d}/{s}"]
            diff = r["hd2"] - r["model_hd2"]
            flag = " *" if abs(diff) > MODEL_GAP_DB else ""
            lines.append(f"{d:<4} {s:<10} {_f(r['hd2'])}{_f(r['hd3'])}{_f(r['sfdr'])}{_f(r['sndr'])} |"
                         f"  {_f(r['model_hd2'])} {_f(diff)}{flag} |  {_f(r['static_hd2'])}     {_f(r['dyn_hd2'])}")
    lines.append("over dice: median (least .. greatest)")
    for s in data["states"]:
        sm = fig["summary"][s]
        lines.append(f"  {s:<10} " + "  ".join(
            f"{k} {sm[k]['median']:.1f} ({sm[k]['min']:.1f} .. {sm[k]['max']:.1f})"
            for k in ("hd2", "hd3", "sfdr", "sndr", "model_hd2", "dyn_hd2")))
    lines.append(f"* transistors and model differ by more than {MODEL_GAP_DB:g} dB (docs/cosim.md says what the "
                 "model leaves out)")
    return lines


def write_png(data: dict, die: int, path: Path, fig: dict | None = None) -> None:
    """The spectra of one die in every state; with `fig`, its HD2 (red circle) and the model's HD2 beside
    it (orange cross) at the second harmonic's bin."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    names = data["states"]
    canvas, axes = plt.subplots(len(names), 1, figsize=(8, 2.4 * len(names)), sharex=True)
    axes = np.atleast_1d(axes)
    bin_ = int(data["bin"])
    for ax, s in zip(axes, names):
        p = power_db(np.array(data["runs"][f"{die}/{s}"]["avg"]), bin_)
        k = np.arange(len(p))
        ax.vlines(k[1:], -160, p[1:], lw=1.2)
        if fig is not None:
            r = fig["per"][f"{die}/{s}"]
            h2 = metrics(np.array(data["runs"][f"{die}/{s}"]["avg"]), bin_)["hd2_bin"]
            ax.plot([h2], [p[bin_] + r["hd2"]], "o", mfc="none", mec="r", ms=8, label=f"HD2 {r['hd2']:.1f} dBc")
            ax.plot([h2], [p[bin_] + r["model_hd2"]], "x", color="darkorange", ms=8,
                    label=f"model HD2 {r['model_hd2']:.1f} dBc")
            ax.legend(loc="lower right", fontsize=7)
        ax.set_ylim(-140, 5)
        ax.set_ylabel("dBFS")
        ax.set_title(f"die {die}, {s}: Ip - In, period average, {data['points']} points", fontsize=9)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("bin")
    canvas.tight_layout()
    canvas.savefig(path, dpi=110)
    plt.close(canvas)


def report(data: dict, out: Path, wall_s: float | None = None, jobs: int | None = None) -> int:
    """The figures, table and PNG of a results document, written to `out` and printed; 0 when every figure
    was made and checked, 1 otherwise."""
    try:
        fig = analyse(data)
    except (StudyError, ValueError) as e:
        print(f"hd2: FAIL: {e}", flush=True)
        return 1
    (out / "figures.json").write_text(json.dumps(fig))
    lines = table(data, fig)
    (out / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    try:
        write_png(data, data["dice"][0], out / "spectra.png", fig)
        print(f"png: {out / 'spectra.png'}")
    except Exception as e:        # the PNG is a view; its failure fails the study
        print(f"hd2: FAIL: the PNG could not be written: {e}")
        return 1
    secs = [r["seconds"] for r in data["runs"].values()]
    print(f"hd2: co-simulations {min(secs):.0f} .. {max(secs):.0f} s each (ngspice, one thread)"
          + (f", study wall {wall_s:.0f} s on {jobs} jobs" if wall_s is not None else ""))
    print("hd2: stretch.hd2_isi and stretch.sfdr are printed figures; they gate nothing")
    print("hd2: PASS: every run made, read and checked on every clock; every HD2 and SFDR agrees with its fit")
    return 0


def cmd_run(a) -> int:
    ex = experiment()
    dice = a.dice or [int(s) for s in ex["seeds"]]
    names = a.states or list(states())
    out = Path(a.out)
    print(f"hd2: {len(dice)} dice {dice}, states {names}, {a.points} points after {a.lead} lead clocks, "
          f"tt, trim {TRIM}, {a.jobs} jobs, DUT {a.dut or 'cells/dac/inscram_dac.spice'}, out {out}", flush=True)
    t0 = time.monotonic()
    try:
        data = run_study(dice, a.points, names, out, a.jobs, dut=a.dut, lead=a.lead,
                         progress=lambda m: print(m, flush=True))
    except (StudyError, ValueError) as e:
        print(f"hd2: FAIL: {e}", flush=True)
        return 1
    (out / "results.json").write_text(json.dumps(data))
    return report(data, out, time.monotonic() - t0, a.jobs)


def cmd_analyse(a) -> int:
    """The figures again from a finished study's results.json (the runs are not made again)."""
    out = Path(a.out)
    try:
        data = json.loads((out / "results.json").read_text())
    except (OSError, ValueError) as e:
        print(f"hd2: FAIL: cannot read {out / 'results.json'}: {e}")
        return 1
    return report(data, out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m inscram.cosim.study", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--dice", type=int, nargs="+")
    r.add_argument("--points", type=int, default=int(experiment()["fft_points"]))
    r.add_argument("--states", nargs="+")
    r.add_argument("--jobs", type=int, default=3)
    r.add_argument("--lead", type=int, default=LEAD)
    r.add_argument("--dut", default=None)
    r.add_argument("--out", default="build/hd2")
    r.set_defaults(fn=cmd_run)
    y = sub.add_parser("analyse", help="the figures again from OUT/results.json")
    y.add_argument("--out", default="build/hd2")
    y.set_defaults(fn=cmd_analyse)
    a = ap.parse_args(argv)
    if a.cmd == "run" and (a.jobs < 1 or a.points < 8):
        ap.error("--jobs must be at least 1 and --points at least 8")
    return a.fn(a)


if __name__ == "__main__":
    sys.exit(main())
