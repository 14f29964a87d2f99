#!/usr/bin/env bash
# Crossing runs outside CI
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/crossings
config=benches/crossings/crossings.toml
mkdir -p "$out"
cd "$root"
: >"$out/summary.txt"

# Benches and corners
# top runs only where the band sits highest and lowest, at a step ceiling fine
# enough for its edges.
benches=(pair_op tank det_trip comparator lo_div lo_loop seed_noise idle)
corners=(ss_cold_bcs ff_hot_wcs ss_cold_high_supply ff_hot_low_supply ss_hot_bcs)
top_corners=(ss_hot_bcs ff_hot_wcs)
top_at=step_ceiling=5p

# Rows that the specification holds at the typical corner alone, or that gate nothing
unjudged=(main_band_tt idd_cal pushing)

# Run one bench at one corner and keep its log
# A run fails when it prints no row, when a judged row is missed or not measured,
# or when signoff fails it although no row at all was missed.
failed=()
run() {
    local bench=$1 corner=$2 at=${3:-}
    local name=$bench-$corner log=$out/$bench-$corner.log status=0
    local options=()
    [ -n "$at" ] && options=(--at "$at")

    echo "crossings: $bench at $corner${at:+ with $at}" | tee -a "$out/summary.txt"
    signoff sim -j 1 "$config" "$bench" --corner "$corner" "${options[@]}" --out "$out/$name" \
        >"$log" 2>&1 || status=$?
    tee -a "$out/summary.txt" <"$log"

    local rows judged pattern
    rows=$(grep '^row ' "$log")
    judged=$rows
    for pattern in "${unjudged[@]}"; do
        judged=$(grep -v "^row $pattern," <<<"$judged")
    done
    if [ -z "$judged" ] || grep -q -e "missed" -e "not measured" <<<"$judged" \
            || { [ "$status" -ne 0 ] && ! grep -q "missed" <<<"$rows"; }; then
        failed+=("$name")
    fi
}

# Run each block's shortest bench at each crossing
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        run "$bench" "$corner"
    done
done

# Run the whole circuit where the band sits highest and lowest
for corner in "${top_corners[@]}"; do
    run top "$corner" "$top_at"
done

if [ "${#failed[@]}" -gt 0 ]; then
    echo "crossings: missed or failed: ${failed[*]}"
    exit 1
fi
echo "crossings: every judged row met"
