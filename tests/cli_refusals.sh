#!/bin/bash
# Usage: cli_refusals.sh FITSWING_BINARY SOURCE_DIR
set -u

tool=$1
source_dir=$2
cases=$source_dir/tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

# Runs the tool into a fresh folder and expects a refusal: a non-zero exit, the given words in the
# message, and no output folder.
expect_refusal() {
    local name=$1 words=$2
    shift 2
    local out=$work/$name
    local status=0
    "$tool" "$@" --out "$out" > "$work/$name.stdout" 2> "$work/$name.stderr" || status=$?
    if [ $status -eq 0 ]; then
        echo "FAIL $name: exit status 0"
        failed=$((failed + 1))
    elif ! grep -q -- "$words" "$work/$name.stderr"; then
        echo "FAIL $name: the message lacks '$words':"
        cat "$work/$name.stderr"
        failed=$((failed + 1))
    elif [ -e "$out" ]; then
        echo "FAIL $name: output was written to $out"
        failed=$((failed + 1))
    else
        echo "ok   $name: $(head -1 "$work/$name.stderr")"
        passed=$((passed + 1))
    fi
}

cd "$source_dir" || exit 1

expect_refusal unknown_kit "unknown kit 'nokit'" build --kit nokit --sizes cells/sizes.toml
expect_refusal missing_sizes "no such file" build --sizes "$cases/no_such_sizes.toml"
expect_refusal garbled_sizes "line 1" build --sizes "$cases/sizes_garbled.toml"
expect_refusal missing_width "MNA.w is missing" build --sizes "$cases/sizes_missing_width.toml" fitswing_rxen_1
expect_refusal off_grid_width "off the 5 nm grid" build --sizes "$cases/sizes_off_grid.toml" fitswing_rxen_1
expect_refusal unknown_cell "unknown cell" build --sizes cells/sizes.toml fitswing_nocell_1

# SIZING LOOP
expect_refusal missing_grid "no such file" size fitswing_ddcd_4 --grid "$cases/no_such_grid.toml"
expect_refusal garbled_grid "line 3" size fitswing_ddcd_4 --grid "$cases/grid_garbled.toml"
expect_refusal zero_count_grid "at least one evaluation" size fitswing_ddcd_4 --grid "$cases/grid_zero_count.toml"
expect_refusal zero_evaluations "at least one evaluation" size fitswing_ddcd_4 --grid "$cases/grid_short.toml" --evaluations 0
expect_refusal start_off_ladder "not on its ladder" size fitswing_ddcd_4 --grid "$cases/grid_off_ladder.toml"
expect_refusal unsized_cell "sizes only" size fitswing_nocell_1
expect_refusal garbled_limits "limits file" size fitswing_ddcd_4 --grid "$cases/grid_short.toml" --limits "$cases/sizes_garbled.toml"
expect_refusal limits_without_line "needs at.line_um" size fitswing_ddcd_4 --grid "$cases/grid_short.toml" --limits "$cases/limits_no_line.toml"

# CHARACTERISATION
expect_refusal characterise_unknown_cell "unknown cell" characterise fitswing_nocell_1
expect_refusal characterise_no_netlists "no such netlist" characterise --netlists "$cases/no_such_folder"
expect_refusal characterise_garbled_sizes "line 1" characterise --sizes "$cases/sizes_garbled.toml"

# The same command with good inputs must write its views, or the refusals above prove nothing.
if "$tool" build --sizes cells/sizes.toml --out "$work/good" > /dev/null 2>&1 && [ -s "$work/good/gds/fitswing_rxen_1.gds" ]; then
    echo "ok   good_inputs: views written"
    passed=$((passed + 1))
else
    echo "FAIL good_inputs: no views from the committed sizes"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
