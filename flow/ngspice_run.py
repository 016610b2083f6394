"""Running ngspice decks for every block's benches: the parts all blocks share.

A block's own bench (its decks, its stimulus, its figures, its command line) sits with the block, e.g.
`cells.unitcell.bench`; the sign-off finds it through the block's `bench` entry in the specification.
This module holds only what every bench uses:

    kit_lib() -> Path
        the kit's combined ngspice library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice).
    spiceinit_text() -> str
        the kit's ngspice initialisation (spinit beside that library) plus `set num_threads=1`.
    ngspice_path() -> str
        ngspice on PATH; BenchError when there is none.
    render(template_dir, template, fields) -> str
        the deck template `template_dir/template` with every {{FIELD}} replaced from `fields`; a
        missing template or a field left unfilled is a BenchError.
    spice_number(text) -> float | None
        a plain SPICE number with an optional scale suffix (1.5u, 2meg); None for an expression.
    logical_lines(text) -> list[str]
        netlist lines with '+' continuations joined.
    subckt_span(lines, name) -> (start, end), instance_line(lines, span, inst, subckt) -> index
        where a subckt (exactly once, with its .ENDS) and an instance in it (exactly once) sit in
        logical lines: the benches' netlist copies are edited there.
    prepare_dut(src, dst, *, subckt, ports) -> dict
        checks that netlist `src` defines `subckt` with exactly `ports` (by name and order) and holds
        sky130 MOS devices, and writes to `dst` the copy a deck includes, its MOS dimensions in the
        kit's units (below); returns what it found (units read, devices, whether it rewrote).
    fresh_run_dir(run_dir) -> Path
        removes `run_dir` if it exists and makes it empty.
    run_ngspice(deck_text, run_dir, *, timeout, deck_name="deck.cir", label=None, progress=None) -> Path
        writes `deck_text` to run_dir/deck_name and the kit's .spiceinit beside it, then runs
        `ngspice -b deck_name` in run_dir with HOME set to run_dir and one thread (num_threads=1,
        OMP_NUM_THREADS=1), its output to run_dir/ngspice.log (returned). The hang guard `timeout` (s),
        on the time since the run's `progress` count last changed (flow.watch; without one, since the
        start), expiring is a BenchError, and so is a non-zero exit; ngspice missing on PATH is a BenchError
        before anything is written. `label` names the run in messages (default: the deck's name).
        Whatever else the deck needs (a DUT copy) is put in run_dir by the caller first.
    run_measured(deck_text, run_dir, *, bench, names, timeout, deck_name=None) -> dict
        run_ngspice, then the project's one parser of bench measurements
        (`flow.parse_ngspice.parse_run`): the log must hold no ngspice error and run_dir/meas.txt
        must hold exactly `names` between the markers of bench `bench`; returns {name: value}.
        A parse failure raises NgspiceOutputError.

Units of the DUT copy: the kit sets `.option scale=1.0u`, so W, L, PS and PD are read in microns and AS
and AD in square microns. Each group (W/L, PS/PD, AS/AD) is read in the one unit that puts all its
non-zero values in a plausible range (W and L in [0.1, 1000] um): without a DUT `.option scale`, microns
or SI metres; with one (it is removed from the copy), the scale in metres or, as Magic's
`ext2spice scale on` writes W and L for this kit, in microns. No fitting reading, or more than one, is
an error. Relative `.include`/`.lib` paths are made absolute.
"""
import math
import os
import re
import shutil
from pathlib import Path

from flow.parse_ngspice import parse_run
from flow.watch import HangError, run_watched


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------------------------------
# SPICE numbers and netlists
# ----------------------------------------------------------------------------------------------------

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "mil": 25.4e-6}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
_PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s=]+)")
_MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)


def spice_number(text: str):
    """A plain SPICE number (with an optional scale suffix) or None for an expression."""
    t = text.strip().strip("'\"{}").strip()
    m = _NUM.match(t)
    if not m:
        return None
    value = float(m.group(1))
    if m.group(2):
        value *= _SUFFIX[m.group(2).lower()]
    return value


def logical_lines(text: str) -> list[str]:
    """Netlist lines with '+' continuations joined; comment lines kept as they are."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out:
            out[-1] = out[-1].rstrip() + " " + s[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def _head_word(line: str) -> str:
    f = line.split()
    return f[0].lower() if f else ""


def subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    """(index of the .SUBCKT line, index of its .ENDS) of subckt `name` in logical lines; a BenchError
    unless it is defined exactly once and ends."""
    starts = [i for i, ln in enumerate(lines)
              if _head_word(ln) == ".subckt" and len(ln.split()) > 1 and ln.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise BenchError(f"subckt {name} found {len(starts)} times in the netlist, not once")
    end = next((i for i in range(starts[0] + 1, len(lines)) if _head_word(lines[i]) == ".ends"), None)
    if end is None:
        raise BenchError(f"subckt {name} has no .ends")
    return starts[0], end


def instance_line(lines: list[str], span: tuple[int, int], inst: str, subckt: str) -> int:
    """The index of the line of instance `inst` inside `span` (subckt_span); a BenchError unless it is
    there exactly once."""
    found = [i for i in range(span[0] + 1, span[1]) if _head_word(lines[i]) == inst.lower()]
    if len(found) != 1:
        raise BenchError(f"instance {inst} found {len(found)} times in subckt {subckt}, not once")
    return found[0]


def _fmt(v: float) -> str:
    return f"{v:.10g}"


def prepare_dut(src, dst, *, subckt: str, ports) -> dict:
    """Checks the DUT netlist (subckt `subckt` with exactly `ports`) and writes the copy that the decks
    include. Returns what was found."""
    src = Path(src)
    subckt = subckt.lower()
    ports_wanted = [p.lower() for p in ports]
    if not src.is_file():
        raise BenchError(f"DUT netlist not found: {src}")
    lines = logical_lines(src.read_text())
    found = None
    scale = None
    mos = []   # (line index, params dict of name -> (key as written, value text))
    for i, line in enumerate(lines):
        s = line.strip()
        low = s.lower()
        if not s or s.startswith("*"):
            continue
        if low.startswith(".subckt"):
            tok = s.split()
            if len(tok) >= 2 and tok[1].lower() == subckt:
                if found is not None:
                    raise BenchError(f"{src}: subckt {subckt} defined twice")
                found = [t.lower() for t in tok[2:] if "=" not in t]
        elif re.match(r"^\.options?\b", low):
            m = re.search(r"\bscale\s*=\s*(\S+)", s, re.IGNORECASE)
            if m:
                value = spice_number(m.group(1))
                if value is None or value <= 0:
                    raise BenchError(f"{src}: cannot read .option scale value {m.group(1)!r}")
                if scale is not None and not math.isclose(scale, value, rel_tol=1e-9):
                    raise BenchError(f"{src}: two different .option scale values")
                scale = value
        elif low[0] in "xm":
            head = s.split("=")[0].split()
            names = [t for t in head[1:] if _MOS_MODEL.match(t)]
            if names:
                params = {}
                for m in _PARAM.finditer(s):
                    params[m.group(1).lower()] = (m.group(1), m.group(2))
                mos.append((i, params))
    if found is None:
        raise BenchError(f"{src}: no subckt {subckt}")
    if found != ports_wanted:
        raise BenchError(f"{src}: subckt {subckt} ports {found} differ from {ports_wanted}")
    if not mos:
        raise BenchError(f"{src}: no sky130 MOS device found")

    def value(params, key, line_no):
        if key not in params:
            return None
        v = spice_number(params[key][1])
        if v is None:
            raise BenchError(f"{src}: logical line {line_no + 1}: {key}={params[key][1]} is not a plain "
                             "number, so its units cannot be checked")
        return v

    for i, params in mos:
        for key in ("w", "l"):
            if value(params, key, i) is None:
                raise BenchError(f"{src}: logical line {i + 1}: MOS device without {key.upper()}")
    # Candidate readings of one unit of the netlist, in microns: with a DUT .option scale, the SPICE
    # reading (scale in metres) and the reading Magic's `ext2spice scale on` uses for W and L (scale in
    # microns); without one, the kit's reading (microns) and SI (metres).
    if scale is not None:
        readings = [(f"SPICE .option scale={scale:g} (metres)", scale * 1e6),
                    (f".option scale={scale:g} read as microns", scale)]
    else:
        readings = [("microns (kit scale)", 1.0), ("SI (metres)", 1e6)]
    groups = {"wl": (("w", "l"), 1, 0.1, 1000.0), "perimeter": (("ps", "pd"), 1, 0.01, 1e4),
              "area": (("as", "ad"), 2, 1e-4, 1e6)}
    chosen = {}
    expressions = {}
    for group, (keys, power, lo, hi) in groups.items():
        if group == "wl":
            vals = [value(params, k, i) for i, params in mos for k in keys]
        else:
            # an expression (as the Hdl21 netlist writes AS/AD/PS/PD in terms of W) is left unread here
            vals = [spice_number(params[k][1]) for i, params in mos for k in keys if k in params]
            expressions[group] = sum(v is None for v in vals)
            vals = [v for v in vals if v is not None]
        vals = [abs(v) for v in vals if v != 0]
        if not vals:
            continue
        fits = [(name, f) for name, f in readings if all(lo <= v * f ** power <= hi for v in vals)]
        if len(fits) != 1:
            raise BenchError(f"{src}: MOS {'/'.join(k.upper() for k in keys)} values "
                             f"({min(vals):g} .. {max(vals):g}) fit {len(fits)} of the unit readings "
                             f"{[n for n, _ in readings]} (range {lo:g} .. {hi:g} um^{power})")
        chosen[group] = fits[0]
    rewrite = scale is not None or any(f != 1.0 for _, f in chosen.values())
    if rewrite and any(expressions.values()):
        raise BenchError(f"{src}: units must be converted but some AS/AD/PS/PD are expressions")
    if rewrite:
        for i, params in mos:
            line = lines[i]
            for group, (keys, power, _, _) in groups.items():
                for key in keys:
                    if key not in params or group not in chosen:
                        continue
                    written, text = params[key]
                    v = value(params, key, i) * chosen[group][1] ** power
                    line = re.sub(rf"(?<![\w.]){re.escape(written)}\s*=\s*{re.escape(text)}",
                                  f"{written}={_fmt(v)}", line, count=1)
            lines[i] = line
    units = {g: n for g, (n, _) in chosen.items()}
    factor = {g: f for g, (_, f) in chosen.items()}
    out = []
    for line in lines:
        s = line.strip()
        low = s.lower()
        if re.match(r"^\.options?\b", low) and re.search(r"\bscale\s*=", low):
            rest = re.sub(r"\bscale\s*=\s*\S+", "", s, flags=re.IGNORECASE).split()
            line = " ".join(rest) if len(rest) > 1 else "* (DUT .option scale removed by flow.ngspice_run)"
        elif re.match(r"^\.(include|inc|lib)\b", low):
            tok = s.split()
            if len(tok) >= 2:
                p = tok[1].strip("'\"")
                if not os.path.isabs(p):
                    tok[1] = str((src.parent / p).resolve())
                    line = " ".join(tok)
        out.append(line)
    Path(dst).write_text("\n".join(out) + "\n")
    return {"source": str(src), "dut_option_scale": scale, "units": units, "factor_to_um": factor,
            "rewritten": rewrite, "mos_devices": len(mos),
            "unread_expressions": expressions}


# ----------------------------------------------------------------------------------------------------
# Kit, decks and runs
# ----------------------------------------------------------------------------------------------------

def kit_lib() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise BenchError(f"kit library not found: {lib}")
    return lib


def spiceinit_text() -> str:
    src = kit_lib().parent / "spinit"
    if not src.is_file():
        raise BenchError(f"kit ngspice initialisation file not found: {src}")
    return src.read_text() + "\nset num_threads=1\n"


def render(template_dir, template: str, fields: dict) -> str:
    path = Path(template_dir) / template
    if not path.is_file():
        raise BenchError(f"bench deck not found: {path}")
    text = path.read_text()
    for key, val in fields.items():
        text = text.replace("{{" + key + "}}", str(val))
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise BenchError(f"{template}: unfilled fields {sorted(set(left))}")
    return text


def ngspice_path() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice not found on PATH")
    return exe


def fresh_run_dir(run_dir) -> Path:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def run_ngspice(deck_text: str, run_dir, *, timeout: float, deck_name: str = "deck.cir",
                label: str | None = None, progress=None) -> Path:
    """Runs one deck by `ngspice -b` in run_dir (HOME = run_dir, one thread); returns the log. The hang
    guard `timeout` (s) is on progress (flow.watch): with `progress` (a count the run makes, such as the
    seeds a loop has finished) on the time since that count last changed, without it on the time since the
    start (the run is one step). Its expiry or a non-zero exit raises BenchError."""
    exe = ngspice_path()
    label = label or deck_name
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    (run_dir / deck_name).write_text(deck_text)
    env = dict(os.environ, HOME=str(run_dir), OMP_NUM_THREADS="1")
    log = run_dir / "ngspice.log"
    try:
        rc = run_watched([exe, "-b", deck_name], log=log, stall_s=timeout, progress=progress, cwd=run_dir,
                         env=env, label=f"{label}: ngspice")
    except HangError as e:
        raise BenchError(str(e)) from e
    if rc != 0:
        raise BenchError(f"{label}: ngspice exited {rc} (log {log})")
    return log


def run_measured(deck_text: str, run_dir, *, bench: str, names, timeout: float,
                 deck_name: str | None = None) -> dict:
    """run_ngspice, then the measurements of bench `bench` from run_dir/meas.txt: {name: value}."""
    run_dir = Path(run_dir)
    log = run_ngspice(deck_text, run_dir, timeout=timeout, deck_name=deck_name or f"{bench}.cir",
                      label=bench)
    return parse_run(run_dir / "meas.txt", log, bench, names)
