#!/bin/bash
# Usage: extraction_match.sh FITSWING_BINARY SOURCE_DIR
# The sizing loop's Magic extraction against signoff extract, on the committed sizes: the same devices, and
# the capacitance on each cell's output within 1 %.
set -u

tool=$1
source_dir=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$source_dir" || exit 1

"$tool" build --out build > /dev/null || { echo "FAIL: the views were not built"; exit 1; }
"$tool" extract fitswing_ddcd_4 fitswing_rxen_1 --out "$work" > /dev/null || { echo "FAIL: the loop's extraction failed"; exit 1; }
signoff extract signoff/fitswing.toml fitswing_ddcd_4 fitswing_rxen_1 > "$work/signoff.log" 2>&1 \
    || { echo "FAIL: signoff extract failed"; cat "$work/signoff.log"; exit 1; }

failed=0
for pair in fitswing_ddcd_4:X fitswing_rxen_1:Y; do
    cell=${pair%%:*}
    net=${pair##*:}
    if python3 tests/extraction/compare.py "$work/$cell/$cell.spice" "build/extracted/$cell.spice" \
        --cell "$cell" --net "$net" --tolerance 0.01; then
        echo "ok   $cell"
    else
        echo "FAIL $cell"
        failed=1
    fi
done
exit $failed
