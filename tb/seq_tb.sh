#!/usr/bin/env bash
# seq_tb: the sequencer's Icarus bench (tb/me_seq_tb.sv and the reset test tb/me_seq_reset_tb.sv on
# rtl/me_seq.sv). Run from the project's root; works in $SIGNOFF_DIR (build/seq_tb when unset).
# Prints the bench's first failure lines, then the figures failures, unknown_outputs, checks and
# reset_samples read from the log. Exits non-zero on a compile error, a crash, a time-out, a
# missing or unparsed figure line, no $finish, or a reset test that took no sample.
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq_tb}
mkdir -p "$out"
vvp_file=$out/me_seq_tb.vvp
log=$out/me_seq_tb.log
rm -f "$vvp_file" "$log" "$out/compile.log"
start=$EPOCHREALTIME

die() {
    echo "seq_tb: $*" >&2
    exit 1
}

if ! iverilog -g2012 -Wall -s me_seq_tb -o "$vvp_file" \
    rtl/me_seq.sv tb/me_seq_reset_tb.sv tb/me_seq_tb.sv >"$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    die "compile failed (log $out/compile.log)"
fi
[[ -s $vvp_file ]] || die "iverilog wrote no $vvp_file"

# One thread; vvp -n turns a \$stop into an exit; stdin closed so that nothing waits for input.
rc=0
timeout 25 vvp -n "$vvp_file" </dev/null >"$log" 2>&1 || rc=$?
if ((rc == 124)); then
    die "vvp timed out after 25 s (log $log)"
elif ((rc != 0)); then
    tail -20 "$log" >&2 || true
    die "vvp exited with $rc (log $log)"
fi
grep -q '\$finish called at' "$log" || die "no \$finish in $log"

# The first 20 failure lines (the log holds the bench's first 100 and each reset lane's first 20).
grep -E '^(FAIL|UNKNOWN) ' "$log" | head -20 || true

# Each figure exactly once, a whole number.
figure() {
    local name=$1 lines
    lines=$(grep -E "^$name = " "$log" || true)
    [[ $(grep -c . <<<"$lines" || true) -eq 1 && $lines =~ ^$name\ =\ ([0-9]+)$ ]] ||
        die "figure $name missing, repeated or unparsed in $log"
    echo "${BASH_REMATCH[1]}"
}
failures=$(figure failures)
unknown=$(figure unknown_outputs)
checks=$(figure checks)
samples=$(figure reset_samples)
((checks > 0)) || die "the bench made no check"
((samples > 0)) || die "the reset test took no sample"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
echo "checks = $checks"
echo "reset_samples = $samples"
awk -v a="$start" -v b="$EPOCHREALTIME" 'BEGIN { printf "seq_tb: %.1f s wall\n", b - a }'
