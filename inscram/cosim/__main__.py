"""Command line of the co-simulation.

    python3 -m inscram.cosim run [--cycles 256] [--corner tt] [--die N] [--dem on|off] [--isi on|off]
                                 [--seed 0xACE1] [--n-delay 16] [--source rtl|model] [--run DIR]
        A -1 dBFS sine at the coherent bin nearest 0.091 fs through the DAC's schematic top (nominal
        devices, or Monte Carlo die N of the kit's mismatch); prints the path taken (d_cosim or the
        fallback), the run folder and each check's result over every clock. Exit 0 when every check
        holds, 1 when one fails, 2 when the run could not be made or read.
    python3 -m inscram.cosim rtl [--cycles 2048]
        Verilator lint -Wall, then the RTL in Icarus against the model bit for bit: DEM off/on x scrambling
        off/on x seeds 0xACE1, 0xFFFF, 0x0001 x the five sequences of inscram.cosim.sequences. Exit 0 when
        all match, 1 on a mismatch or lint failure, 2 when a tool could not run.
"""
import argparse
import sys
import tempfile
from pathlib import Path

from inscram.model.spectra import coherent_bin, sine_codes


def _onoff(s: str) -> bool:
    if s not in ("on", "off"):
        raise argparse.ArgumentTypeError("on or off")
    return s == "on"


def cmd_run(a) -> int:
    from .harness import CosimCheckError, CosimError
    from .runner import run
    codes = sine_codes(a.cycles, coherent_bin(a.cycles, 0.091), -1.0)
    print(f"inscram co-simulation: {a.cycles} clocks of a -1 dBFS sine at bin {coherent_bin(a.cycles, 0.091)}, "
          f"DEM {'on' if a.dem else 'off'}, ISI scrambling {'on' if a.isi else 'off'}, seed {a.seed:#06x}, "
          f"N_delay {a.n_delay}, corner {a.corner}, " + ("nominal devices" if a.die is None else f"die {a.die}")
          + f", source {a.source}")
    try:
        res = run(codes, dem=a.dem, isi_scrambling=a.isi, seed=a.seed, n_delay=a.n_delay, corner=a.corner,
                  source=a.source, run_dir=a.run, check_result=False, die=a.die)
    except CosimError as e:
        print(f"FAIL: the co-simulation could not be run or read: {e}", file=sys.stderr)
        return 2
    except CosimCheckError as e:      # not raised with check_result=False; kept for clarity
        print(e, file=sys.stderr)
        return 1
    print(res.summary())
    if not res.ok:
        print("FAIL: a check failed (see above)", file=sys.stderr)
        return 1
    print("PASS: every check holds on every clock")
    return 0


def cmd_rtl(a) -> int:
    from inscram.rtl import icarus
    from . import build, sequences
    try:
        for nd in (1, 16, 256, 65536):
            build.lint(n_delay=nd)
        print("lint: verilator -Wall clean at N_delay 1, 16, 256, 65536")
        work = Path(tempfile.mkdtemp(prefix="rtl_", dir=a.work)) if a.work else Path(tempfile.mkdtemp(prefix="inscram_rtl_"))
        vvp = icarus.compile_tb(work, 16)
        bad = 0
        for dem in (False, True):
            for isi in (False, True):
                for seed in (0xACE1, 0xFFFF, 0x0001):
                    for name in sequences.SEQUENCES:
                        codes = sequences.make(name, a.cycles)
                        try:
                            icarus.check_against_model(codes, work / f"{int(dem)}{int(isi)}_{seed:04x}_{name}",
                                                       dem=dem, isi_scrambling=isi, seed=seed, vvp=vvp)
                            verdict = "match"
                        except icarus.RtlMismatch as e:
                            bad += 1
                            verdict = f"MISMATCH: {e}"
                        print(f"dem {'on ' if dem else 'off'} isi {'on ' if isi else 'off'} seed {seed:#06x} "
                              f"{name:16s} {a.cycles} clocks: {verdict}")
    except (build.BuildError, icarus.IcarusError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1 if isinstance(e, build.BuildError) else 2
    print(("PASS" if not bad else f"FAIL: {bad} runs differ") + f"; work folder {work}")
    return 0 if not bad else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m inscram.cosim", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--cycles", type=int, default=256)
    r.add_argument("--corner", default="tt")
    r.add_argument("--die", type=int, default=None, help="Monte Carlo seed of the kit's mismatch (default: nominal)")
    r.add_argument("--dem", type=_onoff, default=True)
    r.add_argument("--isi", type=_onoff, default=True)
    r.add_argument("--seed", type=lambda s: int(s, 0), default=0xACE1)
    r.add_argument("--n-delay", type=int, default=16)
    r.add_argument("--source", choices=("rtl", "model"), default="rtl")
    r.add_argument("--run", default=None, help="run folder (default: a new one under build/cosim/runs)")
    r.set_defaults(fn=cmd_run)
    t = sub.add_parser("rtl")
    t.add_argument("--cycles", type=int, default=2048)
    t.add_argument("--work", default=None)
    t.set_defaults(fn=cmd_rtl)
    a = ap.parse_args(argv)
    return a.fn(a)


if __name__ == "__main__":
    sys.exit(main())
