#!/usr/bin/env bash
# Review stand-in runs
set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
out="${1:-build/study/review}"
mkdir -p "$out"
cp "$here"/*.sp "$here"/miller_stand_in.spice "$out"/
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n' "${PDK_ROOT:?PDK_ROOT is not set}" > "$out/models.spice"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"
cd "$out"
# Run each deck and insist on every figure it prints
declare -A figures=([noise]=3 [psrr]=2)
for deck in noise psrr; do
    echo "study: $deck"
    ngspice -b "$deck.sp" > "$deck.out" 2>&1 || { echo "study: ngspice failed on $deck, see $out/$deck.out"; exit 1; }
    found=$(grep -cE '^[a-z0-9_]+ += ' "$deck.out" || true)
    grep -E '^[a-z0-9_]+ += ' "$deck.out" || true
    [ "$found" -eq "${figures[$deck]}" ] || { echo "study: $deck printed $found of ${figures[$deck]} figures"; exit 1; }
done
