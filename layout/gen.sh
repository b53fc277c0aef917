#!/bin/sh
# Draws one cell: layout/gen.sh CELL OUT.gds  (KLAYOUT_PATH must hold the kit's klayout folder)
# KLayout gets a temporary folder of its own: the kit's PCell library writes preprocessed code
# there under fixed names, and parallel runs (the planted faults' builds) would share them.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
TMPDIR=$tmp ${KLAYOUT:-klayout} -zz -r "$here/gen.rb" -rd cell="$1" -rd out="$2"
