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
: "${PDK_ROOT:?PDK_ROOT is not set}"
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rcfile" ] || { echo "error: missing $rcfile" >&2; exit 1; }
command -v magic >/dev/null || { echo "error: magic not found on PATH" >&2; exit 1; }
# Magic needs an existing HOME folder.
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ]; then
    HOME="$(mktemp -d)"
    export HOME
fi

rm -f "$outdir"/unitcell.mag "$outdir"/unitcell_tile.mag "$outdir"/unitcell_tile.gds
python3 "$repo/cells/unitcell/layout.py" --outdir "$outdir" >/dev/null
log="$outdir/build_layout.log"
# Hang guard only: a time-out is a failure.
set +e
(cd "$outdir" && timeout 300 magic -dnull -noconsole -rcfile "$rcfile" \
    "$outdir/unitcell_layout.tcl" </dev/null >"$log" 2>&1)
rc=$?
set -e
if [ $rc -ne 0 ]; then
    echo "error: magic exited with $rc (see $log)" >&2
    exit 1
fi
if grep -q 'UNITCELL-LAYOUT-ERROR' "$log"; then
    grep 'UNITCELL-LAYOUT-ERROR' "$log" >&2
    exit 1
fi
if ! grep -q '^UNITCELL-LAYOUT-DONE$' "$log"; then
    echo "error: magic did not finish the layout script (see $log)" >&2
    exit 1
fi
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
