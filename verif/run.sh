#!/bin/sh
set -u

case ${1:-} in
    seq)
        top=mrf_seq_tb
        sources="rtl/mrf_seq.sv model/mrf_model.sv verif/mrf_seq_tb.sv"
        summary=failures
        ;;
    seqreset)
        top=mrf_seq_reset_tb
        sources="rtl/mrf_seq.sv verif/mrf_seq_reset_tb.sv"
        summary=unknown_outputs
        ;;
    *)
        echo "usage: verif/run.sh seq|seqreset" >&2
        exit 2
        ;;
esac
bench=$1
dir=${SIGNOFF_DIR:-build/verif/$bench}
mkdir -p "$dir"
log=$dir/$bench.log

# COMPILE
iverilog -g2012 -o "$dir/$bench.vvp" -s "$top" $sources || { echo "iverilog failed" >&2; exit 1; }

# RUN
vvp -n "$dir/$bench.vvp" >"$log" 2>&1
status=$?
grep -E '^[a-z_]+ = [0-9]+$' "$log"
if [ "$status" -ne 0 ]; then
    tail -n 5 "$log" >&2
    echo "vvp exited with $status" >&2
    exit 1
fi

# The figure of the row must be the last line the bench prints before $finish.
last=$(grep -v '\$finish called' "$log" | tail -n 1)
if ! printf '%s\n' "$last" | grep -Eq "^$summary = [0-9]+\$"; then
    echo "summary line '$summary = N' missing at the end of $log" >&2
    exit 1
fi
