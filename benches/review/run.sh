#!/bin/sh
# Runs the review decks in a temporary copy of the tree (the .spiceinit copy is never
# committed) and prints each deck's figures as name = number.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/benches/review" "$tmp/cells/mcml_buf_1"
cp "$root/cells/mcml_buf_1/mcml_buf_1.spice" "$tmp/cells/mcml_buf_1/"
cp "$here"/*.sp "$tmp/benches/review/"
"$root/benches/ngspice_batch.sh" "$tmp/benches/review" '^[a-z_0-9]+ *= ' \
    case1_cmos_reads_mcml.sp case2_termination.sp case2_termination_ss.sp case3_levels.sp
