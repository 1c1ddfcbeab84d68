#!/usr/bin/env bash
# Study runs
set -euo pipefail
study="${1:?usage: studies/run.sh STUDY [OUTPUT]}"
here="$(cd "$(dirname "$0")" && pwd)/$study"
[ -d "$study" ] && here="$(cd "$study" && pwd)"
study="$(basename "$here")"
out="${2:-build/study/$study}"
root="$(cd "$(dirname "$0")/.." && pwd)"
combined="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined"
[ -f "$here/decks" ] || { echo "study: no list of decks in $here"; exit 1; }
mkdir -p "$out"
shopt -s nullglob
sources=("$here"/*.sp "$here"/*.spice)
cp "${sources[@]}" "$out"/
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/.spiceinit"

# Write the library cells that the study names
if [ -f "$here/cells" ]; then
    echo "study: $study: library cells $(tr '\n' ' ' < "$here/cells")"
    (cd "$root" && "${PYTHON:-python3}" -m hoist.build --netlists $(cat "$here/cells")) > "$out/library.spice"
fi

# Take the extracted netlists of the cells that the study names from the last sign-off
if [ -f "$here/extracted" ]; then
    netlists="${EXTRACTED:-$root/build/signoff/accumulator/netlists}"
    : > "$out/extracted.spice"
    for cell in $(cat "$here/extracted"); do
        [ -f "$netlists/$cell.spice" ] || { echo "study: no extracted netlist of $cell in $netlists"; exit 1; }
        cat "$netlists/$cell.spice" >> "$out/extracted.spice"
    done
    echo "study: $study: extracted cells $(tr '\n' ' ' < "$here/extracted")from $netlists"
fi

# Copy the built bench decks that the study names
if [ -f "$here/benches" ]; then
    for bench in $(cat "$here/benches"); do
        [ -f "$root/build/benches/$bench.sp" ] || { echo "study: no built bench $bench in build/benches"; exit 1; }
        cp "$root/build/benches/$bench.sp" "$out/$bench.bench"
    done
fi
# Copy the compiled Verilog-A models that the study names
if [ -f "$here/osdi" ]; then
    for model in $(cat "$here/osdi"); do
        [ -f "$root/build/model/$model.osdi" ] || { echo "study: no compiled model $model in build/model"; exit 1; }
        cp "$root/build/model/$model.osdi" "$out/$model.osdi"
    done
fi
cd "$out"

# Write the models of a corner of the specification, or of a bare process
models() {
    local process supply celsius passives
    case "$1" in
        tt) process=tt supply=1.8 celsius=27 passives=typical ;;
        ss_cold) process=ss supply=1.71 celsius=-40 passives=high ;;
        ss_hot) process=ss supply=1.71 celsius=125 passives=high ;;
        ff_cold) process=ff supply=1.89 celsius=-40 passives=low ;;
        ff_hot) process=ff supply=1.89 celsius=125 passives=low ;;
        *) printf '.lib %s/sky130.lib.spice %s\n' "$combined" "$1"; return ;;
    esac

    # Swap the passive corner into the process section, since the kit pairs it with typical devices only
    sed -n "/^\.lib $process\$/,/^\.endl/p" "$combined/sky130.lib.spice" | grep '^\.\(param\|include\)' |
        sed "s|^\.include |.include $combined/|" |
        if [ "$passives" = typical ]; then cat; else
            sed "s/res_nom/res_$passives/; s/cap_nom/cap_$passives/; s/res_typical__cap_typical/res_${passives}__cap_$passives/"
        fi
    printf '.temp %s\n.param vdd=%s\n' "$celsius" "$supply"
}

# Run each deck at its corner and insist on every figure it prints
while read -r deck corner count; do
    [ -n "$deck" ] || continue
    echo "study: $study: $deck at $corner"
    models "$corner" > models.spice

    # Take the card of the corner, where the study names one for each corner, from CARDS where it is set
    if [ -f "$here/card" ]; then
        card="$root/$(sed "s/CORNER/$corner/" "$here/card")"
        [ -z "${CARDS:-}" ] || card="$root/$CARDS/$(basename "$card")"
        [ -f "$card" ] || { echo "study: no card $card"; exit 1; }
        cp "$card" card.spice
    fi
    ngspice -b "$deck.sp" > "$deck.$corner.out" 2>&1 || { echo "study: ngspice failed on $deck, see $out/$deck.$corner.out"; exit 1; }

    # Refuse a run whose control script met an error, since ngspice goes on and exits 0
    if grep -qE '^Error|Warning from checkvalid' "$deck.$corner.out"; then
        grep -E '^Error|Warning from checkvalid' "$deck.$corner.out" | head -3
        echo "study: ngspice reported an error on $deck, see $out/$deck.$corner.out"
        exit 1
    fi
    grep -E '^[a-z0-9_]+ += ' "$deck.$corner.out" || true
    found=$(grep -cE '^[a-z0-9_]+ += ' "$deck.$corner.out" || true)
    [ "$found" -eq "$count" ] || { echo "study: $deck printed $found of $count figures"; exit 1; }

    # Hold the figures that the study bounds, since the sign-off does not run this view of the cell
    [ -f "$here/limits" ] || continue
    while read -r name bound value; do
        [ -n "$name" ] || continue
        if [ "$bound" != at_most ] || ! [[ "$value" =~ ^[0-9]+(\.[0-9]+)?$ ]]; then
            echo "study: garbled limit line '$name $bound $value'"
            exit 1
        fi
        figure=$(grep -E "^$name += " "$deck.$corner.out" | awk '{ print $3 }' | head -1 || true)
        [ -n "$figure" ] || { echo "study: $deck printed no $name at $corner"; exit 1; }
        if ! [[ "$figure" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
            echo "study: $name = $figure at $corner is not a number"
            exit 1
        fi
        if ! awk -v figure="$figure" -v value="$value" 'BEGIN { exit !(figure + 0 <= value + 0) }'; then
            echo "study: $name = $figure at $corner is above its limit of $value"
            exit 1
        fi
        echo "study: $name = $figure at $corner is within its limit of $value"
    done < "$here/limits"
done < "$here/decks"
