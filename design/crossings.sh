#!/bin/sh
# Thawband crossings
set -u
cd "$(dirname "$0")/.."

# Put the venv first, since signoff starts the post scripts as plain python3.
PATH="$(pwd)/build/venv/bin:$PATH"
export PATH

config=design/thawband_design.toml
out=build/crossings
mkdir -p "$out"

# run each crossing of one bench in turn
run_bench() {
    bench=$1
    log=$out/$bench.log
    : > "$log"
    for crossing in "fast_hot --at vdd=3.0" "fast_hot --at temp=-40" "ss_bcs" "ff_wcs" "slow_cold --at temp=125"; do
        echo "crossings: $bench at $crossing"
        # shellcheck disable=SC2086
        signoff sim $config "$bench" --corner $crossing >> "$log" 2>&1 ||
            echo "crossings: $bench at $crossing: signoff sim exited with $?, a row missed or a run failed" >> "$log"
    done
}

# run the benches side by side, one ngspice thread each
for bench in ota opmargin startup toggle ac lna_loop lna_gain; do
    run_bench "$bench" &
done
wait

grep -h -e "^row" -e "exited with" -e "rror" "$out"/*.log
