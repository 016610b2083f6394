"""python3 -m inscram.model {spectra, bench}: the behavioural model's experiment and the model's speed."""
import argparse
import platform
import sys
import time

import numpy as np


def _pow2(text: str) -> int:
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if v < 16 or v & (v - 1):
        raise argparse.ArgumentTypeError(f"{v} is not a power of two >= 16")
    return v


def _positive(text: str) -> int:
    try:
        v = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if v < 1:
        raise argparse.ArgumentTypeError(f"{v} is below 1")
    return v


def _n_delay(text: str) -> int:
    from .scrambler import check_n_delay
    try:
        return check_n_delay(int(text))
    except ValueError as e:
        raise argparse.ArgumentTypeError(str(e)) from None


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="python3 -m inscram.model", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True, metavar="{spectra,bench}")
    s = sub.add_parser("spectra", help="the dissertation's experiment on the error model: tables and PNG spectra "
                       "(values not given come from the spec's model.experiment)")
    s.add_argument("--out", default="build/spectra", help="folder for the PNG spectra (default build/spectra)")
    s.add_argument("--seeds", type=_positive, nargs="+", help="experiment seeds (dies), e.g. --seeds 1 2 3")
    s.add_argument("--points", type=_pow2, help="FFT length of the per-seed table (power of two)")
    s.add_argument("--long-points", type=_pow2, help="FFT length of the long run of the first seed")
    s.add_argument("--n-delay", type=_n_delay, nargs="+", help="N_delay values of the ISI scrambling states")
    s.add_argument("--no-png", action="store_true", help="write no PNG")
    b = sub.add_parser("bench", help="cycles a second of Dac.run (DEM and scrambling on, n_delay 16; DEM off)")
    b.add_argument("--cycles", type=_positive, default=65536, help="random codes a run (default 65536)")
    b.add_argument("--repeats", type=_positive, default=3, help="repetitions, the best is kept (default 3)")
    return p


def bench(cycles: int, repeats: int) -> dict:
    from .dac import Dac
    codes = np.random.default_rng(20240501).integers(0, 64, cycles)
    out = {}
    for name, dac in (("DEM on + ISI scrambling, n_delay 16", Dac(isi_scrambling=True, n_delay=16)),
                      ("DEM off", Dac(dem=False))):
        best = float("inf")
        for _ in range(repeats):
            t = time.perf_counter()
            dac.run(codes)
            best = min(best, time.perf_counter() - t)
        out[name] = cycles / best
    print(f"Dac.run over {cycles} random codes (rng seed 20240501), best of {repeats}; "
          f"python {platform.python_version()}, numpy {np.__version__}, {platform.machine()}")
    for name, rate in out.items():
        print(f"  {name:38s} {rate:12,.0f} cycles/s")
    return out


def main(argv=None) -> int:
    args = parser().parse_args(argv)
    if args.cmd == "bench":
        bench(args.cycles, args.repeats)
        return 0
    from .spectra import experiment
    experiment(seeds=args.seeds, points=args.points, long_points=args.long_points, n_delays=args.n_delay,
               out=args.out, png=not args.no_png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
