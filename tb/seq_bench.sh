#!/usr/bin/env bash
# =====================================================================
# seq_bench.sh           Sequencer bench and reset test in Icarus
# =====================================================================
# usage: bash tb/seq_bench.sh [PROJECT_ROOT]
# The root defaults to the folder above this script's own.

set -u

root=$(cd "${1:-$(dirname "${BASH_SOURCE[0]}")/..}" && pwd) || exit 1

# WAKE_CYCLES:SLEEP_CYCLES of each run, a dash for the default in the
# RTL. The shortest exit counts sit where the sleep synchroniser alone
# covers the wait.
variants=(-:- 2:- 8:- 15:- -:2 -:3)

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
# Compile and run each variant
# ---------------------------------------------------------------------

failures=0
checks=0
unknown_outputs=0

for variant in "${variants[@]}"; do
    wake=${variant%:*}
    rest=${variant#*:}
    for bench in dhavo_seq_tb dhavo_seq_reset_tb; do
        name="$bench, WAKE_CYCLES ${wake/-/default}, SLEEP_CYCLES ${rest/-/default}"
        image=$work/${bench}_${wake}_$rest.vvp
        log=$work/${bench}_${wake}_$rest.log
        counts=()
        [ "$wake" = - ] || counts+=(-P "$bench.WAKE_CYCLES=$wake")
        [ "$rest" = - ] || counts+=(-P "$bench.SLEEP_CYCLES=$rest")

        iverilog -g2012 "${counts[@]}" -s "$bench" -o "$image" "$rtl" "$root/tb/$bench.sv" > "$log" 2>&1 \
            || { cat "$log" >&2; die "$name did not compile"; }

        vvp -n "$image" >> "$log" 2>&1 \
            || { tail -20 "$log" >&2; die "$name failed to run"; }

        grep -E '^(FAIL|UNKNOWN) ' "$log" | head -20

        if [ "$bench" = dhavo_seq_tb ]; then
            run_failures=$(figure failures "$log") || exit 1
            run_checks=$(figure checks "$log") || exit 1
            [ "$run_checks" -gt 0 ] || die "$name made no check"
            echo "$name: $run_failures failed of $run_checks checks"
            failures=$((failures + run_failures))
            checks=$((checks + run_checks))
        else
            run_unknown=$(figure unknown_outputs "$log") || exit 1
            grep -qE ' [1-9][0-9]* output samples$' "$log" \
                || die "$name took no output sample"
            echo "$name: $run_unknown unknown outputs"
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
