#!/usr/bin/env bash
# Review study runs
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
scratch=/tmp/review2
corners="sf:-40 ss:-40 tt:27 ff:85 fs:85"
mkdir -p "$scratch"
cp "$here/.spiceinit" "$scratch/.spiceinit"

# run one deck and print its figures
run_deck() {
    local deck=$1 name=$2
    echo "== $name"
    local started=$SECONDS
    if ! (cd "$scratch" && ngspice -b "$deck" > "$name.log" 2>&1); then
        echo "ngspice failed, see $scratch/$name.log" >&2
        exit 1
    fi
    # A failed measure or bad expression only prints, so treat it as a failed run.
    if grep -qiE "^error|failed!|no such vector|fatal" "$scratch/$name.log"; then
        grep -iE "^error|failed!|no such vector|fatal" "$scratch/$name.log" | head -5 >&2
        echo "$name has errors, see $scratch/$name.log" >&2
        exit 1
    fi
    # Print the section lines and the figures from print commands, not the padded output of each measure.
    grep -E "^-- |^[a-z][a-z0-9_]* = [-+0-9.e]+$" "$scratch/$name.log"
    echo "   $((SECONDS - started)) s"
}

# copy a device deck to one corner and temperature
run_corner() {
    local deck=$1 corner=$2 temperature=$3
    local name
    name=$(basename "$deck" .spice)_${corner}_${temperature/-/m}
    sed -e "s/\(sky130\.lib\.spice\) [a-z]*$/\1 $corner/" \
        -e "s/^\.temp .*/.temp $temperature/" \
        "$here/$deck" > "$scratch/$name.spice"
    run_deck "$scratch/$name.spice" "$name"
}

# run device decks over the corner list
run_corners() {
    local deck=$1 pair
    for pair in $corners; do
        run_corner "$deck" "${pair%%:*}" "${pair##*:}"
    done
}

case ${1:-all} in
    cm_ringing)        run_deck "$here/cm_ringing.spice" cm_ringing ;;
    static_band)       run_deck "$here/static_band.spice" static_band ;;
    follower_headroom) run_corners follower_headroom.spice ;;
    follower_sense)    run_corners follower_sense.spice ;;
    all)
        run_deck "$here/cm_ringing.spice" cm_ringing
        run_deck "$here/static_band.spice" static_band
        run_corners follower_headroom.spice
        run_corners follower_sense.spice
        ;;
    *)  echo "usage: $0 [cm_ringing|static_band|follower_headroom|follower_sense|all]" >&2
        exit 2 ;;
esac
