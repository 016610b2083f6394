#!/usr/bin/env bash
# KLayout DRC of a block with the kit's rule deck sky130A_mr.drc, in batch, one thread.
# Usage: signoff/klayout_drc.sh GDS TOPCELL REPORT.lyrdb LOG
#
# Rule groups of the deck (its -rd switches) and the choice for a block:
#   feol=1          front-end rules (diffusion, tap, poly, implants, wells, licon, npc): on
#   beol=1          back-end rules (li, mcon, metal1..metal5, vias, caps): on
#   offgrid=1       manufacturing grid and angle checks: on
#   floating_met=1  metal shapes touching no via or contact: on (every metal shape of the block
#                   is wired; a floating piece would be an error in this block too)
#   sram_exclude=0  the deck's name-based exclusion of SRAM macro cells (sky130_sram_*kbyte_*)
#                   is off: no cell is exempt from the rules
#   seal=0          seal-ring rules apply only to a finished die with its seal ring, not to a block
#   thr=1           one thread
# Density rules are not part of this deck (they are a separate deck) and need the boundary and
# fill of a finished tile, so they are not run on a block.
# The deck exits 0 whether or not it finds violations; flow/parse_klayout.py reads the report
# and the log. This script exits non-zero when klayout is missing, fails or hangs, or writes no
# report.
set -euo pipefail

if [ $# -ne 4 ]; then
    echo "usage: $0 GDS TOPCELL REPORT.lyrdb LOG" >&2
    exit 2
fi
gds="$1"
top="$2"
report="$3"
log="$4"
[ -f "$gds" ] || { echo "error: missing input $gds" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck="$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
[ -f "$deck" ] || { echo "error: missing $deck" >&2; exit 1; }
command -v klayout >/dev/null || { echo "error: klayout not found on PATH" >&2; exit 1; }
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ]; then
    HOME="$(mktemp -d)"
    export HOME
fi
mkdir -p "$(dirname "$report")" "$(dirname "$log")"
# The deck resolves a relative report path against the input's folder: pass absolute paths.
gds="$(cd "$(dirname "$gds")" && pwd)/$(basename "$gds")"
report="$(cd "$(dirname "$report")" && pwd)/$(basename "$report")"
log="$(cd "$(dirname "$log")" && pwd)/$(basename "$log")"
rm -f "$report" "$log"
set +e
# Hang guard only: a time-out is a failure.
timeout 900 klayout -b -r "$deck" \
    -rd input="$gds" -rd top_cell="$top" -rd report="$report" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd sram_exclude=0 \
    -rd seal=0 -rd thr=1 </dev/null >"$log" 2>&1
rc=$?
set -e
if [ $rc -ne 0 ]; then
    echo "error: klayout exited with $rc (see $log)" >&2
    exit 1
fi
if grep -q '^ERROR' "$log"; then
    grep '^ERROR' "$log" >&2
    exit 1
fi
if [ ! -s "$report" ]; then
    echo "error: klayout wrote no report $report (see $log)" >&2
    exit 1
fi
echo "klayout drc report: $report"
