#!/bin/sh
# Runs the swing-study decks in a temporary copy of the tree (the .spiceinit copy is never
# committed) and prints each deck's figures: one line a sweep point, "sN key=value ...".
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/study/swing" "$tmp/benches" "$tmp/cells/mcml_buf_1"
cp "$root/benches/refbias.spice" "$tmp/benches/"
cp "$root/cells/mcml_buf_1/mcml_buf_1.spice" "$tmp/cells/mcml_buf_1/"
cp "$here"/*.sp "$here"/*.inc "$tmp/study/swing/"
cd "$tmp/study/swing"

# The sizes the decks read from the files (the fixture and the cell), for the record
echo "# $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -n 1), $(date -u +%Y-%m-%d)"
grep -E '^x[a-z]+ ' ../../benches/refbias.spice | sed 's/^/# refbias: /'
grep -E '^XM' ../../cells/mcml_buf_1/mcml_buf_1.spice | sed 's/^/# mcml_buf_1: /'

"$root/benches/ngspice_batch.sh" "$tmp/study/swing" '^s[0-9] ' \
    s1_tail_load_tt.sp s1_tail_load_ss.sp s2_swing_tt.sp s2_swing_ss.sp \
    s3_widths_ss.sp s4_and2_tt.sp s4_and2_ss.sp s5_tail_length_tt.sp \
    s5_tail_length_ss.sp s6_levels_tt.sp s6_levels_ss.sp
