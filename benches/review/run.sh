#!/bin/sh
# Runs the review decks one at a time in a temporary copy of the tree, with the kit's .spiceinit
# beside them (ngspice reads it from the working folder; the copy is never committed), and
# prints each deck's figures as name = number.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the IHP-Open-PDK install}"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/benches/review" "$tmp/cells/mcml_buf_1"
cp "$root/cells/mcml_buf_1/mcml_buf_1.spice" "$tmp/cells/mcml_buf_1/"
cp "$here"/*.sp "$tmp/benches/review/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$tmp/benches/review/"
cd "$tmp/benches/review"
for deck in case1_cmos_reads_mcml.sp case2_termination.sp case2_termination_ss.sp case3_levels.sp; do
    echo "# $deck"
    PDK=ihp-sg13g2 ngspice -b "$deck" > "$deck.log" 2>&1 || { cat "$deck.log"; exit 1; }
    grep -E '^[a-z_0-9]+ *= ' "$deck.log" | sed -E 's/ +=  ?/ = /'
done
