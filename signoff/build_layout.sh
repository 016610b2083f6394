#!/usr/bin/env bash
# Builds the unit cell and its ringed tile: runs cells/unitcell/layout.py, then Magic on the
# script it writes. Usage: signoff/build_layout.sh OUTDIR
# Writes OUTDIR/unitcell.mag, OUTDIR/unitcell_tile.mag, OUTDIR/unitcell_tile.gds and
# OUTDIR/build_layout.log. Exits non-zero on any error or missing output.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
repo="$(dirname "$here")"
outdir="$1"
mkdir -p "$outdir"
outdir="$(cd "$outdir" && pwd)"
die() { echo "error: $*" >&2; exit 1; }
source "$repo/signoff/magic_env.sh"
magic_setup

rm -f "$outdir"/unitcell.mag "$outdir"/unitcell_tile.mag "$outdir"/unitcell_tile.gds
python3 "$repo/cells/unitcell/layout.py" --outdir "$outdir" >/dev/null
log="$outdir/build_layout.log"
magic_run "$outdir" "$outdir/unitcell_layout.tcl" "$log" 300 UNITCELL-LAYOUT-DONE UNITCELL-LAYOUT-ERROR
# Magic reports bad commands as messages, not as Tcl errors: between the begin and done markers
# only GDS writing messages are expected.
unexpected="$(awk '/^UNITCELL-LAYOUT-BEGIN$/ {on = 1; next} /^UNITCELL-LAYOUT-DONE$/ {on = 0}
    on && !/^   Generating output for cell [A-Za-z0-9_]+$/ && !/^[[:space:]]*$/' "$log")"
if [ -n "$unexpected" ]; then
    echo "error: unexpected Magic messages while drawing (see $log):" >&2
    echo "$unexpected" | head -20 >&2
    exit 1
fi
if ! grep -q '^UNITCELL-LAYOUT-BEGIN$' "$log"; then
    echo "error: magic did not start the layout script (see $log)" >&2
    exit 1
fi
for f in unitcell.mag unitcell_tile.mag unitcell_tile.gds; do
    if [ ! -s "$outdir/$f" ]; then
        echo "error: missing output $outdir/$f" >&2
        exit 1
    fi
done
echo "layout written to $outdir"
