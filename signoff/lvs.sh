#!/usr/bin/env bash
# Netgen LVS of a layout netlist against a schematic netlist, judged by flow/parse_netgen.py.
#
# Usage: signoff/lvs.sh LAYOUT.spice SCHEMATIC.spice TOPCELL REPORT
#   REPORT  the netgen text report, e.g. build/lvs/unitcell_tile.lvs.txt. It needs an extension:
#           netgen writes its -json output beside it with the extension replaced by .json. Netgen's
#           standard output goes to the same stem with .netgen.log.
#
# Runs `netgen -batch lvs "LAYOUT TOPCELL" "SCHEMATIC TOPCELL" $PDK_ROOT/sky130A/libs.tech/netgen/
# sky130A_setup.tcl REPORT -json`, then flow/parse_netgen.py on the report, the JSON, the log and both
# netlists (the last adds the top-level port-order compare that netgen does not make).
#
# Exit status: 0 pass; 1 LVS fail or a failed step (missing tool or input, netgen crash, hang guard);
# 2 the parser could not read a result (missing, truncated or garbled report, JSON or log).
set -euo pipefail

die() { echo "lvs: FAIL: $*" >&2; exit 1; }

[ $# -eq 4 ] || die "usage: $0 LAYOUT.spice SCHEMATIC.spice TOPCELL REPORT"
lay=$1
sch=$2
top=$3
report=$4

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
parser="$here/../flow/parse_netgen.py"

command -v netgen >/dev/null 2>&1 || die "netgen not found on PATH"
command -v python3 >/dev/null 2>&1 || die "python3 not found on PATH"
command -v timeout >/dev/null 2>&1 || die "timeout not found on PATH"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
setup="$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl"
[ -f "$setup" ] || die "kit netgen setup missing: $setup"
[ -n "${HOME:-}" ] && [ -d "$HOME" ] || die "HOME must name an existing folder"
[ -f "$parser" ] || die "parser missing: $parser"
[ -s "$lay" ] || die "layout netlist missing or empty: $lay"
[ -s "$sch" ] || die "schematic netlist missing or empty: $sch"
[[ "$top" =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || die "top cell name not a plain identifier: $top"
base=$(basename "$report")
[[ "$base" == *.* && "${base%.*}" != "" ]] || die "REPORT needs an extension (netgen names the JSON after it): $report"

mkdir -p "$(dirname "$report")"
rdir=$(cd "$(dirname "$report")" && pwd)
report="$rdir/$base"
stem="$rdir/${base%.*}"
json="$stem.json"
log="$stem.netgen.log"
rm -f "$report" "$json" "$log"

lay=$(cd "$(dirname "$lay")" && pwd)/$(basename "$lay")
sch=$(cd "$(dirname "$sch")" && pwd)/$(basename "$sch")
# Netgen refuses to compare two cells read from one file.
[ "$lay" != "$sch" ] || die "layout and schematic are the same file: $lay"

guard=${LVS_HANG_GUARD_S:-900}
export OMP_NUM_THREADS=1
unset NETGEN_COLUMNS
set +e
(cd "$rdir" && timeout --kill-after=10 "$guard" \
    netgen -batch lvs "$lay $top" "$sch $top" "$setup" "$report" -json </dev/null >"$log" 2>&1)
status=$?
set -e
[ $status -eq 124 ] || [ $status -eq 137 ] && die "netgen hit the hang guard (${guard}s); log: $log"
[ $status -eq 0 ] || die "netgen exited with status $status; log: $log"

set +e
python3 "$parser" --report "$report" --json "$json" --log "$log" --layout "$lay" \
    --schematic "$sch" --top "$top" --setup "$setup"
verdict=$?
set -e
echo "lvs: report $report"
exit $verdict
