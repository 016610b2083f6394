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
die() { echo "error: $*" >&2; exit 1; }
here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
source "$here/magic_env.sh"
input="$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"
top="$2"
report="$3"
[ -f "$input" ] || die "missing input $input"
magic_setup
mkdir -p "$(dirname "$report")"
report="$(cd "$(dirname "$report")" && pwd)/$(basename "$report")"
rm -f "$report"
log="$report.log"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
export DRC_INPUT="$input" DRC_TOP="$top" DRC_REPORT="$report"
magic_run "$work" "$here/magic_drc.tcl" "$log" 600 MAGIC-DRC-DONE MAGIC-DRC-ERROR
if [ ! -s "$report" ] || [ "$(tail -n 1 "$report")" != "$(printf 'end\tmagic-drc-report')" ]; then
    echo "error: incomplete report $report" >&2
    exit 1
fi
echo "magic drc report: $report"
