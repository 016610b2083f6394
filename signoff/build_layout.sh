#!/usr/bin/env bash
# Builds a block's layout: runs its Python layout generator, then Magic on the script it writes.
# Usage: signoff/build_layout.sh OUTDIR [BLOCK]
#   BLOCK unitcell (the default): cells/unitcell/layout.py; writes OUTDIR/unitcell.mag,
#         OUTDIR/unitcell_tile.mag and OUTDIR/unitcell_tile.gds
#   BLOCK array: cells/array/layout.py; writes OUTDIR/inscram_usrc.mag, OUTDIR/inscram_udummy.mag,
#         OUTDIR/inscram_sw.mag, OUTDIR/inscram_array.mag and OUTDIR/inscram_array.gds
#   BLOCK driver: cells/driver/layout.py; writes OUTDIR/inscram_drv.mag and OUTDIR/inscram_drv.gds
# and OUTDIR/build_layout.log.
# Exits non-zero on any error or missing output.
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: $0 OUTDIR [BLOCK]" >&2
    exit 2
fi
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
repo="$(dirname "$here")"
outdir="$1"
block="${2:-unitcell}"
case "$block" in
    unitcell)
        gen="$repo/cells/unitcell/layout.py"; script=unitcell_layout.tcl; mark=UNITCELL-LAYOUT
        outputs="unitcell.mag unitcell_tile.mag unitcell_tile.gds" ;;
    array)
        gen="$repo/cells/array/layout.py"; script=array_layout.tcl; mark=ARRAY-LAYOUT
        outputs="inscram_usrc.mag inscram_udummy.mag inscram_sw.mag inscram_array.mag inscram_array.gds" ;;
    driver)
        gen="$repo/cells/driver/layout.py"; script=driver_layout.tcl; mark=DRIVER-LAYOUT
        outputs="inscram_drv.mag inscram_drv.gds" ;;
    *)
        echo "error: no layout generator for block '$block' (unitcell, array, driver)" >&2
        exit 2 ;;
esac
mkdir -p "$outdir"
outdir="$(cd "$outdir" && pwd)"
die() { echo "error: $*" >&2; exit 1; }
source "$repo/signoff/magic_env.sh"
magic_setup

for f in $outputs; do rm -f "$outdir/$f"; done
python3 "$gen" --outdir "$outdir" >/dev/null
log="$outdir/build_layout.log"
magic_run "$outdir" "$outdir/$script" "$log" 300 "$mark-DONE" "$mark-ERROR"
# Magic reports bad commands as messages, not as Tcl errors: between the begin and done markers
# only GDS writing messages are expected.
unexpected="$(awk -v b="$mark-BEGIN" -v d="$mark-DONE" '$0 == b {on = 1; next} $0 == d {on = 0}
    on && !/^   Generating output for cell [A-Za-z0-9_]+$/ && !/^[[:space:]]*$/' "$log")"
if [ -n "$unexpected" ]; then
    echo "error: unexpected Magic messages while drawing (see $log):" >&2
    echo "$unexpected" | head -20 >&2
    exit 1
fi
if ! grep -qx -- "$mark-BEGIN" "$log"; then
    echo "error: magic did not start the layout script (see $log)" >&2
    exit 1
fi
for f in $outputs; do
    if [ ! -s "$outdir/$f" ]; then
        echo "error: missing output $outdir/$f" >&2
        exit 1
    fi
done
echo "layout written to $outdir"
