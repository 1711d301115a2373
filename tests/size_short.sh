#!/bin/bash
# Usage: size_short.sh FITSWING_BINARY SOURCE_DIR
# A loop of two evaluations on real extraction and ngspice: one knob, one condition, one row. It must write
# its log, report and sizes, leave cells/sizes.toml alone, and its sizes must build.
set -u

tool=$1
source_dir=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$source_dir" || exit 1

before=$(sha256sum cells/sizes.toml)
if ! "$tool" size fitswing_ddcd_4 --grid tests/cases/grid_short.toml --limits tests/cases/limits_short.toml \
    --evaluations 2 --jobs 2 --out "$work" > "$work/size.out" 2>&1; then
    echo "FAIL: the loop failed"
    cat "$work/size.out"
    exit 1
fi
cat "$work/size.out"
out=$work/fitswing_ddcd_4
failed=0
check() {
    if eval "$2"; then echo "ok   $1"; else echo "FAIL $1"; failed=1; fi
}
check "two evaluations" "grep -q '2 evaluations, count spent' '$work/size.out'"
check "two points extracted" "[ \$(ls '$out/points' | wc -l) -eq 2 ]"
check "log of every visit" "[ \$(wc -l < '$out/log.tsv') -ge 3 ]"
check "report names the run" "grep -q 'written by \`fitswing size fitswing_ddcd_4\`' '$out/report.md'"
check "the row's value is reported" "grep -q '| tt_25C_pi3 | [0-9.]* |' '$out/report.md'"
check "sizes file untouched" "[ \"\$(sha256sum cells/sizes.toml)\" = \"$before\" ]"
check "chosen sizes build" "'$tool' build --sizes '$out/sizes.toml' --out '$work/views' > /dev/null"
exit $failed
