#!/usr/bin/env bash
# CMRR worst of 30 at tt on the schematic, with and without capacitor mismatch.
# The copy in build/caps_matched gives every cap_cmim unit of the array mm_ok=0,
# the kit's switch for its mismatch, so what is left is the OTA's share.
set -u
cd "$(dirname "$0")/.."
out=runs/cmrr_caps_matched_tt.txt
copy=build/caps_matched
rm -rf "$copy"
mkdir -p "$copy"
git ls-files --cached --others --exclude-standard | tar cf - -T - | (cd "$copy" && tar xf -)
(cd "$copy" && git init -q . && sed -i 's/^\(XC[a-z0-9]* [a-z]* [a-z]* cap_cmim w=[0-9.]*u l=[0-9.]*u\)$/\1 mm_ok=0/' design/pemlin_caps.spice)
{
    echo "CMRR at 50 Hz, worst of 30 mismatch samples at tt, schematic, written by tools/caps_matched.sh (make caps_matched)."
    echo "Units with mm_ok=0 in the copy: $(grep -c 'mm_ok=0' "$copy/design/pemlin_caps.spice") of $(grep -c '^XC' "$copy/design/pemlin_caps.spice")"
    echo
    echo "== capacitor mismatch on: signoff sim signoff/pemlin.toml cmrr --corner tt --samples 30 --schematic"
    signoff sim signoff/pemlin.toml cmrr --corner tt --samples 30 --schematic -j 4 > build/caps_matched.log 2>&1
    echo "exit $?"
    grep -v '^Not a sign-off' build/caps_matched.log
    echo
    echo "== capacitor mismatch off: the same command in $copy"
    (cd "$copy" && signoff sim signoff/pemlin.toml cmrr --corner tt --samples 30 --schematic -j 4 > ../caps_matched_off.log 2>&1)
    echo "exit $?"
    grep -v '^Not a sign-off' build/caps_matched_off.log
} > "$out"
echo "wrote $out"
