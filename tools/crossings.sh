#!/usr/bin/env bash
# Shortest bench of each block, and thd of the channel, at the crossings of the
# specification's ranges. Writes what each run prints to runs/crossings.txt.
# signoff sim exits non-zero for a missed row, so a miss is recorded, not fatal.
set -u
cd "$(dirname "$0")/.."
mkdir -p build
out=runs/crossings.txt
config=tools/crossings.toml
benches="pr_dc pr_rest pr_dynamic pr_step ota_dc cmfb_range thd"
{
    echo "Crossings of the specification's ranges, written by tools/crossings.sh (make crossings)."
    echo "Each bench runs on the extracted cells that signoff/pemlin.toml lists with their layout (build/layout/pemlin.gds)."
    echo
    for crossing in "slow --at temp=70" "fast --at vdd=1.62" "ss_bcs" "ff_wcs"; do
        set -- $crossing
        corner=$1
        shift
        for bench in $benches; do
            echo "== signoff sim $config $bench --corner $corner $*"
            signoff sim $config $bench --corner $corner "$@" -j 2 > build/crossing.log 2>&1
            status=$?
            grep -v '^Not a sign-off' build/crossing.log
            echo "exit $status"
        done
    done
} > "$out"
echo "wrote $out"
