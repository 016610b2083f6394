#!/usr/bin/env bash
# Magic DRC (style drc(full)) of the flattened top cell of a GDS or .mag file.
# Usage: signoff/magic_drc.sh GDS TOPCELL REPORT
# Writes REPORT in the format described in signoff/magic_drc.tcl and REPORT.log (Magic's output).
# Exits non-zero when Magic is missing, fails, hangs, or leaves no complete report; a complete
# report with errors still exits 0 (flow/parse_magic.py reads the counts).
set -euo pipefail

if [ $# -ne 3 ]; then
    echo "usage: $0 GDS TOPCELL REPORT" >&2
    exit 2
fi
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
input="$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
top="$2"
report="$3"
[ -f "$input" ] || { echo "error: missing input $input" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
rcfile="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
[ -f "$rcfile" ] || { echo "error: missing $rcfile" >&2; exit 1; }
command -v magic >/dev/null || { echo "error: magic not found on PATH" >&2; exit 1; }
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ]; then
    HOME="$(mktemp -d)"
    export HOME
fi
mkdir -p "$(dirname "$report")"
report="$(cd "$(dirname "$report")" && pwd)/$(basename "$report")"
rm -f "$report"
log="$report.log"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
set +e
# Hang guard only: a time-out is a failure.
(cd "$work" && DRC_INPUT="$input" DRC_TOP="$top" DRC_REPORT="$report" \
    timeout 600 magic -dnull -noconsole -rcfile "$rcfile" "$here/magic_drc.tcl" \
    </dev/null >"$log" 2>&1)
rc=$?
set -e
if [ $rc -ne 0 ]; then
    echo "error: magic exited with $rc (see $log)" >&2
    exit 1
fi
if grep -q 'MAGIC-DRC-ERROR' "$log" || ! grep -q '^MAGIC-DRC-DONE$' "$log"; then
    grep 'MAGIC-DRC-ERROR' "$log" >&2 || echo "error: magic did not finish (see $log)" >&2
    exit 1
fi
if [ ! -s "$report" ] || [ "$(tail -n 1 "$report")" != "$(printf 'end\tmagic-drc-report')" ]; then
    echo "error: incomplete report $report" >&2
    exit 1
fi
echo "magic drc report: $report"
