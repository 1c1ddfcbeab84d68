#!/usr/bin/env bash
# Study runs
set -euo pipefail
study="${1:?usage: studies/run.sh STUDY [OUTPUT]}"
here="$(cd "$(dirname "$0")" && pwd)/$study"
[ -d "$study" ] && here="$(cd "$study" && pwd)"
study="$(basename "$here")"
out="${2:-build/study/$study}"
[ -f "$here/decks" ] || { echo "study: no list of decks in $here"; exit 1; }
mkdir -p "$out"
shopt -s nullglob
sources=("$here"/*.sp "$here"/*.spice)
cp "${sources[@]}" "$out"/
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"
cd "$out"

# Run each deck at its corner and insist on every figure it prints
while read -r deck corner count; do
    [ -n "$deck" ] || continue
    echo "study: $study: $deck at $corner"
    printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice %s\n' "${PDK_ROOT:?PDK_ROOT is not set}" "$corner" > models.spice
    ngspice -b "$deck.sp" > "$deck.out" 2>&1 || { echo "study: ngspice failed on $deck, see $out/$deck.out"; exit 1; }
    grep -E '^[a-z0-9_]+ += ' "$deck.out" || true
    found=$(grep -cE '^[a-z0-9_]+ += ' "$deck.out" || true)
    [ "$found" -eq "$count" ] || { echo "study: $deck printed $found of $count figures"; exit 1; }
done < "$here/decks"
