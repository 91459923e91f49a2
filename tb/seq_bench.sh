#!/usr/bin/env bash
# =====================================================================
# seq_bench.sh           Sequencer bench and reset test in Icarus
# =====================================================================
# usage: bash tb/seq_bench.sh [PROJECT_ROOT]
# The root defaults to the folder above this script's own.

set -u

root=$(cd "${1:-$(dirname "${BASH_SOURCE[0]}")/..}" && pwd) || exit 1
counts=(2 8 15)

die() {
    echo "seq_bench: error: $*" >&2
    exit 1
}

# figure NAME LOG: the one value printed as "NAME = N" in LOG
figure() {
    local lines
    lines=$(grep -E "^$1 = [0-9]+$" "$2")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "no single '$1' line in $2"
    echo "${lines##* = }"
}

# ---------------------------------------------------------------------
# Tools and folders
# ---------------------------------------------------------------------

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || die "$tool is not on PATH"
done

rtl=$root/rtl/dhavo_seq.sv
[ -f "$rtl" ] || die "$rtl is missing"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d) || die "no temporary folder"
    trap 'rm -rf "$work"' EXIT
fi

# ---------------------------------------------------------------------
# Compile and run at each wake count
# ---------------------------------------------------------------------

failures=0
checks=0
unknown_outputs=0

for cycles in "${counts[@]}"; do
    for bench in dhavo_seq_tb dhavo_seq_reset_tb; do
        image=$work/${bench}_$cycles.vvp
        log=$work/${bench}_$cycles.log

        iverilog -g2012 -P "$bench.WAKE_CYCLES=$cycles" -s "$bench" -o "$image" \
            "$rtl" "$root/tb/$bench.sv" > "$log" 2>&1 \
            || { cat "$log" >&2; die "$bench did not compile with WAKE_CYCLES $cycles"; }

        vvp -n "$image" >> "$log" 2>&1 \
            || { tail -20 "$log" >&2; die "$bench failed to run with WAKE_CYCLES $cycles"; }

        grep -E '^(FAIL|UNKNOWN) ' "$log" | head -20

        if [ "$bench" = dhavo_seq_tb ]; then
            run_failures=$(figure failures "$log") || exit 1
            run_checks=$(figure checks "$log") || exit 1
            [ "$run_checks" -gt 0 ] || die "$bench made no check with WAKE_CYCLES $cycles"
            echo "$bench, WAKE_CYCLES $cycles: $run_failures failed of $run_checks checks"
            failures=$((failures + run_failures))
            checks=$((checks + run_checks))
        else
            run_unknown=$(figure unknown_outputs "$log") || exit 1
            grep -qE ' [1-9][0-9]* output samples$' "$log" \
                || die "$bench took no output sample with WAKE_CYCLES $cycles"
            echo "$bench, WAKE_CYCLES $cycles: $run_unknown unknown outputs"
            unknown_outputs=$((unknown_outputs + run_unknown))
        fi
    done
done

# ---------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------

echo "checks = $checks"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
