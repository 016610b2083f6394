#!/usr/bin/env bash
# RC extraction of a layout with Magic, flattened, for re-simulation in ngspice.
#
# Usage: signoff/extract_rc.sh GDS TOPCELL OUT.spice [SCHEMATIC.spice]
#   GDS              the layout (GDS file)
#   TOPCELL          the cell to extract; OUT's top subcircuit keeps this name
#   OUT.spice        the extracted netlist: `.subckt TOPCELL <ports>`, kit devices with W/L in microns
#                    and AS/AD in square microns (plain numbers, for the kit's `.option scale=1.0u`),
#                    and the parasitic R and C elements
#   SCHEMATIC.spice  optional: its `.subckt TOPCELL` port list must equal OUT's, in order
#
# Sequence in Magic: gds read; load TOPCELL; record its ports by index; flatten into a new cell, which
# then takes the name TOPCELL; extract do unique; extract do resistance; extract all (which runs the
# resistance extraction itself); ext2spice lvs; ext2spice cthresh 0; ext2spice rthresh 0;
# ext2spice extresist on; ext2spice. `ext2spice lvs` resets the thresholds, so it comes before them.
# The hierarchical cell is flattened because its RC extraction gave negative capacitors.
# A separate `ext2sim; extresist all` step was used before and was dropped: on this Magic it left out
# the substrate capacitance of every unnamed internal node that it split into a resistor network (the
# cell's x and y nodes lost about a quarter of their capacitance). The one-pass sequence keeps each
# node's substrate and coupling capacitance; on named nets that carry a resistor network it also adds
# their coupling capacitance to the substrate once more, an overestimate. The check at the end holds
# every node's capacitance in OUT against the .ext file: less than the .ext total fails.
#
# Fails (exit 1) on: a missing tool, input or cell; a Tcl error in Magic; the hang guard; no netlist;
# no `.subckt TOPCELL`; a port of the layout's top cell (or of the schematic) missing from OUT or out of
# order; no transistor, no resistor or no capacitor in OUT (the extraction did nothing).
set -euo pipefail

die() { echo "extract_rc: FAIL: $*" >&2; exit 1; }
source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/magic_env.sh"

[ $# -eq 3 ] || [ $# -eq 4 ] || die "usage: $0 GDS TOPCELL OUT.spice [SCHEMATIC.spice]"
gds=$1
top=$2
out=$3
sch=${4:-}

command -v python3 >/dev/null 2>&1 || die "python3 not found on PATH"
magic_setup
[[ "$top" =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || die "top cell name not a plain identifier: $top"
[ -f "$gds" ] || die "no GDS file: $gds"
[ -s "$gds" ] || die "empty GDS file: $gds"
gds=$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")
if [ -n "$sch" ]; then
    [ -s "$sch" ] || die "schematic netlist missing or empty: $sch"
fi

mkdir -p "$(dirname "$out")"
outdir=$(cd "$(dirname "$out")" && pwd)
out="$outdir/$(basename "$out")"
work="$outdir/$(basename "$out" .spice).rc.d"
rm -rf "$work"
mkdir -p "$work"
rm -f "$out"
log="$work/magic.log"
ports="$work/ports.txt"
guard=${LVS_HANG_GUARD_S:-900}

cat > "$work/extract_rc.tcl" <<EOF
if {[catch {
    drc off
    gds drccheck false
    gds read {$gds}
    if {[lsearch -exact [cellname list allcells] {$top}] < 0} {
        error "cell $top is not in the GDS file"
    }
    load {$top}
    box 0 0 0 0
    set f [open {$ports} w]
    set i [port first]
    while {\$i >= 0} {
        puts \$f "\$i [port \$i name]"
        set i [port \$i next]
    }
    close \$f
    select top cell
    flatten {${top}__flat}
    load {${top}__flat}
    cellname delete {$top}
    cellname rename {${top}__flat} {$top}
    if {[cellname list self] ne {$top}} { error "flattened cell is named [cellname list self], not $top" }
    select top cell
    extract path {$work}
    extract do unique
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p {$work} -o {$out}
} err]} {
    puts "EXTRACT_RC_ERROR: \$err"
    quit -noprompt
}
puts "EXTRACT_RC_DONE"
quit -noprompt
EOF

magic_run "$work" "$work/extract_rc.tcl" "$log" "$guard" EXTRACT_RC_DONE EXTRACT_RC_ERROR
[ -s "$work/$top.ext" ] || die "no $top.ext written; log: $log"
[ -s "$work/$top.res.ext" ] || die "the resistance extraction wrote no $top.res.ext; log: $log"
[ -s "$out" ] || die "ext2spice wrote no netlist $out; log: $log"
[ -s "$ports" ] || die "layout cell $top has no ports"

python3 - "$out" "$top" "$ports" "$sch" "$work/$top.ext" <<'PYEOF'
import collections, re, sys
out, top, ports_file, sch, ext_file = sys.argv[1:6]

def subckt_ports(text, cell, where):
    logical = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and logical:
            logical[-1] += " " + s[1:]
        else:
            logical.append(s)
    found = [ln.split()[2:] for ln in logical
             if len(ln.split()) >= 2 and ln.split()[0].lower() == ".subckt" and ln.split()[1].lower() == cell.lower()]
    if len(found) != 1:
        sys.exit(f"extract_rc: FAIL: {len(found)} `.subckt {cell}` lines in {where}")
    return [p for p in found[0] if "=" not in p]

net = open(out).read()
got = subckt_ports(net, top, out)
want = [ln.split(None, 1)[1].strip() for ln in open(ports_file).read().splitlines() if ln.strip()]
problems = []
missing = [p for p in want if p.lower() not in [g.lower() for g in got]]
if missing:
    problems.append(f"ports of the layout missing from the extracted subckt: {' '.join(missing)}")
if [g.lower() for g in got] != [w.lower() for w in want]:
    problems.append(f"port order: extracted {' '.join(got)} | layout {' '.join(want)}")
if sch:
    ref = subckt_ports(open(sch).read(), top, sch)
    if [g.lower() for g in got] != [r.lower() for r in ref]:
        problems.append(f"port order: extracted {' '.join(got)} | schematic {' '.join(ref)}")
body, inside = [], False
for ln in net.splitlines():
    t = ln.strip().lower()
    if t.startswith(".subckt") and t.split()[1] == top.lower():
        inside = True
        continue
    if inside and t.startswith(".ends"):
        inside = False
    if inside:
        body.append(ln.strip())
nr = sum(1 for ln in body if re.match(r"^[Rr]\S*\s", ln))
nc = sum(1 for ln in body if re.match(r"^[Cc]\S*\s", ln))
nx = sum(1 for ln in body if re.match(r"^[Xx]\S*\s.*sky130_fd_pr__", ln))
if nx == 0:
    problems.append("no kit device in the extracted subckt")
if nr == 0:
    problems.append("no resistor in the extracted subckt (resistance extraction did nothing)")
if nc == 0:
    problems.append("no capacitor in the extracted subckt (capacitance extraction did nothing)")
# Capacitance kept: each node's substrate plus coupling capacitance of the .ext file (aF) against the
# sum of the capacitors on that node and its resistor-network sub-nodes in OUT.
ext_total = collections.defaultdict(float)
for ln in open(ext_file):
    f = ln.split()
    if f and f[0] == "node":
        ext_total[f[1].strip('"')] += float(f[3])
    elif f and f[0] == "cap":
        ext_total[f[1].strip('"')] += float(f[3])
        ext_total[f[2].strip('"')] += float(f[3])
UNIT = {"": 1e18, "f": 1e3, "a": 1.0, "p": 1e6, "n": 1e9}
def node_of(name):
    return name.split(".")[0].rstrip("#").lower()
net_total = collections.defaultdict(float)
# ext2spice writes a capacitor below 1 aF as `0` (in the array's extraction every one of 695 such values
# was under 0.982 aF and every value written was 1.05 aF or more): a `0` counts as up to ZERO_AF here.
ZERO_AF = 1.0
zeros = collections.defaultdict(int)
for ln in body:
    f = ln.split()
    if re.match(r"^[Cc]\S*$", f[0]):
        m = re.match(r"^([0-9.eE+-]+)([fapn]?)$", f[3])
        if not m:
            problems.append(f"unreadable capacitor value: {ln}")
            continue
        v = float(m.group(1)) * UNIT[m.group(2)]
        for n in f[1:3]:
            net_total[node_of(n)] += v
            if v == 0.0:
                zeros[node_of(n)] += 1
short = []
for name, c in ext_total.items():
    if node_of(name) == "vss" or c <= 0:
        continue          # the substrate node itself; nodes with no capacitance
    got_c = net_total.get(node_of(name), 0.0)
    if got_c + ZERO_AF * zeros.get(node_of(name), 0) < 0.99 * c:
        short.append(f"{name} {got_c:.1f} aF of {c:.1f} aF")
if short:
    problems.append("capacitance lost between the .ext file and the netlist: " + "; ".join(short[:8]))
for p in problems:
    print(f"extract_rc: FAIL: {p}", file=sys.stderr)
if problems:
    sys.exit(1)
print(f"extract_rc: {out}: top {top} ports {' '.join(got)}; devices {nx}, R {nr}, C {nc}")
PYEOF
