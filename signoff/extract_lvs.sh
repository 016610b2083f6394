#!/usr/bin/env bash
# Hierarchical LVS netlist of a layout with Magic.
#
# Usage: signoff/extract_lvs.sh DIR_OR_GDS TOPCELL OUT.spice
#   DIR_OR_GDS  a folder holding TOPCELL.mag (and the .mag files of its subcells), or a GDS file
#   TOPCELL     the cell to extract
#   OUT.spice   the netlist written by `ext2spice lvs`: one .subckt per layout cell, so the unit cell
#               stays its own subcircuit
#
# Magic runs in batch mode with the kit's magicrc: `extract path`, `extract no all`, `extract all`,
# `ext2spice lvs`, `ext2spice -p ... -o OUT`. The .ext files go to a scratch folder beside OUT, never
# into the layout folder. `extract do local` is not used: it overrides `extract path`, and ext2spice then
# writes nothing without an error.
#
# Exit status: 0 when OUT holds a `.subckt TOPCELL` ... `.ends` block; 1 on any failure (missing tool,
# input, cell, .ext file or netlist, a Tcl error inside Magic, or the hang guard expiring).
set -euo pipefail

die() { echo "extract_lvs: FAIL: $*" >&2; exit 1; }
source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/magic_env.sh"

[ $# -eq 3 ] || die "usage: $0 DIR_OR_GDS TOPCELL OUT.spice"
src=$1
top=$2
out=$3

magic_setup
[[ "$top" =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || die "top cell name not a plain identifier: $top"

if [ -d "$src" ]; then
    mode=mag
    src=$(cd "$src" && pwd)
    [ -f "$src/$top.mag" ] || die "no $top.mag in $src"
elif [ -f "$src" ]; then
    mode=gds
    src=$(cd "$(dirname "$src")" && pwd)/$(basename "$src")
    [ -s "$src" ] || die "empty GDS file: $src"
else
    die "no such layout folder or GDS file: $src"
fi

outdir=$(dirname "$out")
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
out="$outdir/$(basename "$out")"
work="$outdir/$(basename "$out" .spice).ext.d"
rm -rf "$work"
mkdir -p "$work"
rm -f "$out"
log="$work/magic.log"

# Hang guard only: one Magic run of the tile takes seconds.
guard=${LVS_HANG_GUARD_S:-900}

cat > "$work/extract.tcl" <<EOF
if {[catch {
    drc off
    if {"$mode" eq "gds"} {
        gds drccheck false
        gds read {$src}
        if {[lsearch -exact [cellname list allcells] {$top}] < 0} {
            error "cell $top is not in the GDS file"
        }
    } else {
        addpath {$src}
    }
    load {$top}
    if {[cellname list exists {$top}] == 0} { error "cell $top did not load" }
    select top cell
    extract path {$work}
    extract no all
    extract all
    ext2spice lvs
    ext2spice -p {$work} -o {$out}
} err]} {
    puts "EXTRACT_LVS_ERROR: \$err"
    quit -noprompt
}
puts "EXTRACT_LVS_DONE"
quit -noprompt
EOF

magic_run "$work" "$work/extract.tcl" "$log" "$guard" EXTRACT_LVS_DONE EXTRACT_LVS_ERROR
[ -s "$work/$top.ext" ] || die "no $top.ext written; log: $log"
[ -s "$out" ] || die "ext2spice wrote no netlist $out; log: $log"
grep -qiE "^\.subckt[[:space:]]+$top([[:space:]]|$)" "$out" || die "$out has no .subckt $top"
grep -qiE "^\.ends" "$out" || die "$out has no .ends"
ndev=$(grep -ciE '^X.*sky130_fd_pr__' "$out" || true)
nsub=$(grep -ciE '^\.subckt' "$out" || true)
echo "extract_lvs: $out: $nsub subcircuits, $ndev kit device lines (log $log)"
