#!/usr/bin/env bash
# Shortest bench of each block, and thd of the channel, at the crossings of the
# specification's ranges. Writes what each run prints to runs/crossings.txt.
# signoff sim exits non-zero for a missed row, so a miss is recorded, not fatal.
# The four crossings run side by side, each in its own run folder and log.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings
out=runs/crossings.txt
config=tools/crossings.toml
benches="pr_dc pr_rest pr_dynamic pr_step ota_dc cmfb_range thd"
crossings=("slow --at temp=70" "fast --at vdd=1.62" "ss_bcs" "ff_wcs")

# One crossing, bench after bench
run_crossing() {
    local index=$1
    shift
    local corner=$1
    shift
    local log=build/crossings/$index.txt
    : > "$log"
    for bench in $benches; do
        echo "== signoff sim $config $bench --corner $corner $*" >> "$log"
        signoff sim $config $bench --corner $corner "$@" --out build/crossings/run_$index -j 2 \
            > build/crossings/$index.log 2>&1
        status=$?
        grep -v '^Not a sign-off' build/crossings/$index.log >> "$log"
        echo "exit $status" >> "$log"
    done
}

for index in "${!crossings[@]}"; do
    run_crossing "$index" ${crossings[$index]} &
done
wait
{
    echo "Crossings of the specification's ranges, written by tools/crossings.sh (make crossings)."
    echo "Each bench runs on the extracted cells that signoff/pemlin.toml lists with their layout (build/layout/pemlin.gds)."
    echo
    for index in "${!crossings[@]}"; do
        cat build/crossings/$index.txt
    done
} > "$out"
echo "wrote $out"
