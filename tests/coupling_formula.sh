#!/bin/bash
# Usage: coupling_formula.sh SOURCE_DIR
# Magic's Metal4 coupling from benches/coupling against the extraction rule's sidewall formula,
# 49.526 aF/um over (spacing + 0.004 um) a side, at 2 um and at the minimum 0.21 um.
set -u
cd "$1" || exit 1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! sh benches/coupling/run.sh > "$work/table.md" 2> "$work/run.err"; then
    echo "FAIL the coupling bench did not run:"
    tail -5 "$work/run.err"
    exit 1
fi

passed=0
failed=0
for case in space_2p00:2.00 space_0p21:0.21; do
    name=${case%%:*}
    spacing=${case##*:}
    both=$(awk -F'|' -v name="$name" '$2 ~ "^ *" name " *$" {gsub(/ /, "", $4); print $4; exit}' "$work/table.md")
    if ! [[ $both =~ ^[0-9]+(\.[0-9]+)?$ ]]; then
        echo "FAIL $name: no coupling value in the table ('$both')"
        failed=$((failed + 1))
        continue
    fi
    # Two neighbours, so the formula is doubled; 5 % catches a factor of 2 or a lost side.
    verdict=$(awk -v got="$both" -v s="$spacing" 'BEGIN {
        want = 2 * 49.526 / (s + 0.004); ratio = got / want
        printf "%s %.4f %.2f", (ratio > 0.95 && ratio < 1.05) ? "ok" : "FAIL", ratio, want }')
    read -r status ratio want <<< "$verdict"
    echo "$status $name: Magic $both aF/um, formula $want aF/um, ratio $ratio"
    if [ "$status" = ok ]; then passed=$((passed + 1)); else failed=$((failed + 1)); fi
done

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
