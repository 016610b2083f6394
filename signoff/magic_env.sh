# Shared by the Magic steps (sourced, not run). The sourcing script defines die() first.
#   magic_setup   checks for magic, timeout and the kit's magicrc (sets MAGICRC) and gives Magic an
#                 existing HOME folder (it crashes without one).
#   magic_run WORK SCRIPT LOG GUARD_S DONE ERROR
#                 runs SCRIPT in Magic's batch mode from folder WORK, one thread, output to LOG, under a
#                 hang guard of GUARD_S seconds (reaching it is a failure); fails on a non-zero exit, on
#                 a line holding the marker ERROR, or when no line equal to the marker DONE was printed.

magic_setup() {
    command -v magic >/dev/null 2>&1 || die "magic not found on PATH"
    command -v timeout >/dev/null 2>&1 || die "timeout not found on PATH"
    [ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
    MAGICRC="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
    [ -f "$MAGICRC" ] || die "kit magicrc missing: $MAGICRC"
    if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ]; then
        HOME="$(mktemp -d)"
        export HOME
    fi
}

magic_run() {
    local work=$1 script=$2 log=$3 guard=$4 done_mark=$5 error_mark=$6 status
    set +e
    (cd "$work" && OMP_NUM_THREADS=1 timeout --kill-after=10 "$guard" \
        magic -dnull -noconsole -rcfile "$MAGICRC" "$script" </dev/null >"$log" 2>&1)
    status=$?
    set -e
    if [ $status -eq 124 ] || [ $status -eq 137 ]; then
        die "Magic hit the hang guard (${guard} s); log: $log"
    fi
    [ $status -eq 0 ] || die "Magic exited with status $status; log: $log"
    if grep -q -- "$error_mark" "$log"; then
        die "$(grep -- "$error_mark" "$log" | head -1); log: $log"
    fi
    grep -qx -- "$done_mark" "$log" || die "Magic stopped before the end of its script; log: $log"
}
