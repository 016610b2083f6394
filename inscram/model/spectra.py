"""Spectral metrics and the dissertation's experiment ("The Effects of Inter-Symbol Interference in Dynamic
Element Matching DACs", Section IV, Figures 8 and 9), at 6 bits, on the error model of `errors`.
Printed only: the spectra gate nothing.

States: DEM off (thermometer), DEM on (the tree), DEM on with ISI scrambling at each N_delay of the spec.
Each seed s is one die, ErrorModel(s), and one LFSR seed, lfsr_seed(s). The input is a coherent sine of
the spec's amplitude at the odd bin nearest bin_fraction x points.
"""
import math
from pathlib import Path

import numpy as np

from .dac import Dac
from .errors import ErrorModel, model_spec

METRICS = ("hd2", "hd3", "sfdr", "sndr")
UNITS = {"hd2": "dBc", "hd3": "dBc", "sfdr": "dB", "sndr": "dB"}


def lfsr_seed(s: int) -> int:
    """The LFSR seed of experiment seed s: 1 + (s x 0xACE0 mod 0xFFFF), never 0; s = 1 gives 0xACE1, the
    model's default seed."""
    return 1 + (int(s) * 0xACE0) % 0xFFFF


def coherent_bin(points: int, fraction: float) -> int:
    """The odd bin nearest fraction x points (odd, so that with a power-of-two length every code of the
    sine is visited and no harmonic falls on DC or the fundamental)."""
    b = 2 * int(math.floor((fraction * points - 1) / 2 + 0.5)) + 1
    if not 0 < b < points // 2:
        raise ValueError(f"no odd bin below Nyquist near {fraction} x {points}")
    return b


def sine_codes(points: int, bin: int, amplitude_dbfs: float) -> np.ndarray:
    """codes = clip(floor(32 + A sin(2 pi bin n / points)), 0, 63), A = 31.5 x 10^(dBFS / 20).

    A sample that lies on a decision level (A sin an integer, within 1e-9: always n = 0 and n = points/2,
    where sin is 0) takes the code just after it in time: 32 at n = 0 (rising), 31 at n = points/2
    (falling). Taken literally, floor gives 32 at both, and that one asymmetric sample puts the ideal
    quantised sine's HD2 at -71 dBc at 256 points; with the tie broken this way
    code(n + points/2) = 63 - code(n) and the ideal quantised sine has no even harmonic."""
    a = 31.5 * 10 ** (amplitude_dbfs / 20)
    m = (bin * np.arange(points)) % points              # the phase reduced exactly, in 1/points turns
    x = a * np.sin(2 * np.pi * m / points)
    rising = (4 * m < points) | (4 * m >= 3 * points)   # where the sine goes just after sample n
    tie = np.abs(x - np.round(x)) < 1e-9
    x = np.where(tie, np.round(x) + np.where(rising, 1e-6, -1e-6), x)
    return np.clip(np.floor(32 + x), 0, 63).astype(np.int64)


def harmonic_bin(k: int, bin: int, points: int) -> int:
    """Bin of the k-th harmonic aliased into 0..points/2."""
    m = (k * bin) % points
    return points - m if m > points // 2 else m


def _db(ratio):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(ratio))


def metrics(y, bin: int) -> dict:
    """Coherent FFT, no window, DC removed. Single-sided power of bins 1..N/2 (`power`, index = bin, bin 0
    set to 0). HD2, HD3 (dBc): the aliased harmonic bin over the fundamental; SFDR (dB): the fundamental
    over the largest other bin (`spur_bin`); SNDR (dB): the fundamental over the sum of all other bins
    1..N/2. A harmonic of zero power gives -inf."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n < 8 or n % 2 or not 0 < bin < n // 2:
        raise ValueError(f"metrics needs an even length >= 8 and 0 < bin < N/2; got N={n}, bin={bin}")
    x = np.fft.rfft(y - y.mean()) / n
    p = np.abs(x) ** 2
    p[1:n // 2] *= 2
    p[0] = 0.0
    h2, h3 = harmonic_bin(2, bin, n), harmonic_bin(3, bin, n)
    if bin in (h2, h3) or 0 in (h2, h3):
        raise ValueError(f"bin {bin} of {n}: a harmonic lands on DC or the fundamental; use an odd bin")
    pf = p[bin]
    if not pf > 0:
        raise ValueError(f"no power at the fundamental bin {bin}")
    others = p.copy()
    others[bin] = 0.0
    spur = int(np.argmax(others))
    return {"hd2": _db(p[h2] / pf), "hd3": _db(p[h3] / pf), "sfdr": _db(pf / others[spur]),
            "sndr": _db(pf / others.sum()), "bin": bin, "hd2_bin": h2, "hd3_bin": h3, "spur_bin": spur,
            "points": n, "power": p}


def summarize(values):
    """(median, least, greatest) of the values."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0:
        raise ValueError("summarize needs at least one value")
    return float(np.median(v)), float(v.min()), float(v.max())


def record(model: ErrorModel, dac: Dac, codes) -> np.ndarray:
    """Y[n] of the second of two periods of `codes` run back to back: the record's first sample then
    has the transient from the sine's last code, as in a periodic signal. (Analysing the first period
    would leave cycle 0 without its transient, L[-1] = L[0]: at the nominal tau that missing step, a
    one-sample impulse of about 0.36 LSB, lifts every bin to about -80 dBc at 256 points.)"""
    n = len(codes)
    return model.output_lsb(dac.run(np.tile(codes, 2)))[n:]


def states(n_delays) -> dict:
    """The experiment's states: name -> Dac factory of the LFSR seed."""
    out = {"dem-off": lambda s: Dac(dem=False, seed=s), "dem-on": lambda s: Dac(seed=s)}
    for nd in n_delays:
        out[f"isi-scr-nd{nd}"] = lambda s, nd=nd: Dac(isi_scrambling=True, seed=s, n_delay=nd)
    return out


def _fmt(x: float) -> str:
    return f"{x:7.1f}" if math.isfinite(x) else f"{x!s:>7}"


def _row(name, triple, unit) -> str:
    med, lo, hi = triple
    return f"  {name:5s} {_fmt(med)} [{_fmt(lo)}, {_fmt(hi)}] {unit}"


def _plot(path: Path, m: dict, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    p = m["power"][1:]
    fs_power = 31.5 ** 2 / 2              # a full-scale sine's single-sided power, LSB^2
    with np.errstate(divide="ignore"):
        db = 10 * np.log10(np.maximum(p, 1e-30) / fs_power)
    k = np.arange(1, len(p) + 1)
    f = k / m["points"]
    fig, ax = plt.subplots(figsize=(8, 3.6))
    # with an odd bin the quantised sine's own harmonics all fall on odd bins: the even bins show the
    # error model's part alone (its noise shape and HD2)
    style = dict(ls="none", marker=".", ms=3 if m["points"] <= 512 else 1.5)
    ax.plot(f[k % 2 == 1], db[k % 2 == 1], color="0.65", label="odd bins (quantisation harmonics)", **style)
    ax.plot(f[k % 2 == 0], db[k % 2 == 0], color="C0", label="even bins (error model only)", **style)
    ax.legend(loc="lower right", fontsize=7, markerscale=3)
    for key, lab in (("hd2_bin", "HD2"), ("hd3_bin", "HD3")):
        h = m[key]
        ax.annotate(lab, (h / m["points"], db[h - 1]), xytext=(0, 14), textcoords="offset points", ha="center",
                    fontsize=8, color="C3", arrowprops=dict(arrowstyle="->", color="C3", lw=0.8))
    ax.set_xlabel("frequency / fs")
    ax.set_ylabel("power (dBFS)")
    ax.set_ylim(max(db.min(), -200) - 5, 5)
    ax.set_title(f"{title}: HD2 {m['hd2']:.1f} dBc, HD3 {m['hd3']:.1f} dBc, SFDR {m['sfdr']:.1f} dB, "
                 f"SNDR {m['sndr']:.1f} dB", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def experiment(*, seeds=None, points=None, long_points=None, n_delays=None, out=None, png=True,
               echo=print) -> dict:
    """Runs the experiment, prints its tables (through `echo`) and returns them:
    {"run": header values, "states": {name: {"per_seed": {metric: [..]}, "summary": {metric: (median,
    least, greatest)}}}, "long": {name: metrics of seed seeds[0]}, "ideal": {name: metrics}, "png": [paths]}.
    Arguments left None take the spec's model.experiment values; long_points=0 skips the long FFT."""
    sp = model_spec()
    ex = sp["experiment"]
    seeds = list(ex["seeds"] if seeds is None else seeds)
    points = int(ex["fft_points"] if points is None else points)
    long_points = int(ex["long_fft_points"] if long_points is None else long_points)
    n_delays = list(ex["n_delay"] if n_delays is None else n_delays)
    amp, frac, ts = float(ex["amplitude_dbfs"]), float(ex["bin_fraction"]), sp["clock_period_ns"]
    if not seeds:
        raise ValueError("at least one seed")
    b = coherent_bin(points, frac)
    codes = sine_codes(points, b, amp)
    st = states(n_delays)
    sig = ErrorModel(seeds[0], ts_ns=ts).sigma * 100
    run = {"seeds": seeds, "points": points, "bin": b, "amplitude_dbfs": amp, "n_delay": n_delays,
           "tau_ns": sp["tau_ns"], "tau_sigma_pct": sp["tau_sigma_pct"], "ts_ns": ts,
           "sigma_pct": {"u*/aux": float(sig[2]), "b1": float(sig[1]), "b0": float(sig[0])},
           "long_points": long_points}
    echo(f"inscram behavioural model: {points}-point coherent FFT, bin {b} (fin = {b}/{points} fs), "
         f"{amp:g} dBFS sine, no window; seeds {seeds[0]}..{seeds[-1]} ({len(seeds)} dies; LFSR seed "
         f"1 + (s x 0xACE0 mod 0xFFFF)); N_delay {n_delays}")
    echo(f"  error model: tau {sp['tau_ns']} ns, tau sigma {sp['tau_sigma_pct']:g} % (rise and fall apart), "
         f"Ts {ts:g} ns; mismatch sigma u1..u15/aux {sig[2]:.3f} %, b1 {sig[1]:.3f} %, b0 {sig[0]:.3f} %")
    echo("  figures: median [least, greatest] over the seeds")
    res = {"run": run, "states": {}, "long": {}, "ideal": {}, "png": []}
    for name, make in st.items():
        per = {k: [] for k in METRICS}
        for s in seeds:
            m = metrics(record(ErrorModel(s, ts_ns=ts), make(lfsr_seed(s)), codes), b)
            for k in METRICS:
                per[k].append(m[k])
            if s == seeds[0]:
                first = m
        summ = {k: summarize(per[k]) for k in METRICS}
        res["states"][name] = {"per_seed": per, "summary": summ, "first": first}
        echo(f"{name}:")
        for k in METRICS:
            echo(_row(k.upper(), summ[k], UNITS[k]))
    ideal = ErrorModel(0, msb_sigma_pct=0, tau_sigma_pct=0, tau_ns=sp["tau_ns"], ts_ns=ts)
    echo(f"ideal reference (eps = 0, tau_r = tau_f = {sp['tau_ns']} ns, seed {seeds[0]}): the 6-bit quantised "
         "sine's own figures (it has no even harmonic: an HD2 near -300 dBc is the FFT's rounding)")
    for name, make in st.items():
        m = metrics(record(ideal, make(lfsr_seed(seeds[0])), codes), b)
        res["ideal"][name] = m
        echo(f"  {name:14s} HD2 {_fmt(m['hd2'])} dBc  HD3 {_fmt(m['hd3'])} dBc  SFDR {_fmt(m['sfdr'])} dB  "
             f"SNDR {_fmt(m['sndr'])} dB")
    if long_points:
        bl = coherent_bin(long_points, frac)
        lcodes = sine_codes(long_points, bl, amp)
        die = ErrorModel(seeds[0], ts_ns=ts)
        echo(f"long FFT: {long_points} points, bin {bl}, seed {seeds[0]} only:")
        for name, make in st.items():
            m = metrics(record(die, make(lfsr_seed(seeds[0])), lcodes), bl)
            res["long"][name] = m
            echo(f"  {name:14s} HD2 {_fmt(m['hd2'])} dBc  HD3 {_fmt(m['hd3'])} dBc  SFDR {_fmt(m['sfdr'])} dB "
                 f"(bin {m['spur_bin']})  SNDR {_fmt(m['sndr'])} dB")
    if png and out is not None:
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        for name in st:
            figs = [(res["states"][name]["first"], points)]
            if long_points:
                figs.append((res["long"][name], long_points))
            for m, n in figs:
                path = out / f"spectrum_{n}_{name}.png"
                _plot(path, m, f"{name}, seed {seeds[0]}, {n} points")
                res["png"].append(path)
                echo(f"wrote {path}")
    return res
