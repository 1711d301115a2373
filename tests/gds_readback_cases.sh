#!/usr/bin/env bash
set -u

if [ $# -ne 1 ]; then
    echo "usage: gds_readback_cases.sh SOURCE_DIR" >&2
    exit 1
fi
source_dir=$(cd "$1" && pwd) || exit 1
cases=$source_dir/tests/cases
comparer=$source_dir/tests/gds_readback.py
readback=$source_dir/tests/gds_readback.sh

if [ -z "${PYTHON_EXE:-}" ] || [ ! -x "$PYTHON_EXE" ]; then
    echo "gds_readback_cases: PYTHON_EXE must name the Python that has klayout.db" >&2
    exit 1
fi

scratch=$(mktemp -d) || exit 1
trap 'rm -rf "$scratch"' EXIT
failures=0

expect() {
    local name=$1 wanted=$2 got=$3
    if [ "$got" -eq "$wanted" ]; then
        echo "PASS: $name (exit $got)"
    else
        echo "FAIL: $name: expected exit $wanted, got $got"
        failures=$((failures + 1))
    fi
}

# CASE GDS
# The same cell as tests/cases/readback_match.json, once on the 1 nm grid and once on a 10 nm database unit.
mkdir -p "$scratch/good" "$scratch/coarse" "$scratch/garbage"
"$PYTHON_EXE" - "$scratch/good/fs_case.gds" "$scratch/coarse/fs_case.gds" <<'PYTHON' || exit 1
import sys
import klayout.db as db

for path, dbu in ((sys.argv[1], 0.001), (sys.argv[2], 0.01)):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("fs_case")
    scale = 0.001 / dbu
    def nm(*values):
        return [round(v * scale) for v in values]
    cell.shapes(layout.layer(8, 0)).insert(db.Box(*nm(0, -220, 1440, 220)))
    cell.shapes(layout.layer(10, 0)).insert(db.Box(*nm(100, 1000, 400, 1300)))
    hull = [db.Point(*nm(x, y)) for x, y in ((100, 200), (300, 200), (300, 500), (200, 500))]
    cell.shapes(layout.layer(5, 0)).insert(db.Polygon(hull))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("A", db.Trans(*nm(400, 1700))))
    cell.shapes(layout.layer(8, 25)).insert(db.Text("VSS", db.Trans(*nm(720, 0))))
    layout.write(path)
PYTHON
echo "not a GDS stream" > "$scratch/garbage/fs_case.gds"

compare_with() {
    local json=$1 gds=$2
    rm -rf "$scratch/shapes"
    mkdir -p "$scratch/shapes"
    [ -n "$json" ] && cp "$cases/$json" "$scratch/shapes/fs_case.json"
    "$PYTHON_EXE" "$comparer" "$scratch/shapes" "$gds"
}

# COMPARER
compare_with readback_match.json "$scratch/good/fs_case.gds"
expect "matching JSON" 0 $?
for json in readback_moved_1nm.json readback_missing_shape.json readback_garbled.json \
            readback_label_text.json readback_duplicated_shape.json; do
    compare_with "$json" "$scratch/good/fs_case.gds"
    expect "$json" 1 $?
done
compare_with "" "$scratch/good/fs_case.gds"
expect "missing JSON" 1 $?
compare_with readback_match.json "$scratch/garbage/fs_case.gds"
expect "unreadable GDS" 1 $?
compare_with readback_match.json "$scratch/coarse/fs_case.gds"
expect "database unit of 10 nm" 1 $?

# READBACK SCRIPT
# A stand-in for the fitswing binary copies one case into the output folder, so that the script's own
# handling is tried without a generator.
stand_in=$scratch/fitswing
cat > "$stand_in" <<'SHELL'
#!/usr/bin/env bash
[ "$1 $2 $4 $6" = "build --sizes --out --shapes" ] && [ "$3" = "$STAND_IN_SIZES" ] || exit 2
[ -n "$STAND_IN_FAIL" ] && exit 1
mkdir -p "$5/gds" "$5/shapes"
[ -n "$STAND_IN_GDS" ] && cp "$STAND_IN_GDS" "$5/gds/fs_case.gds"
[ -n "$STAND_IN_JSON" ] && cp "$STAND_IN_JSON" "$5/shapes/fs_case.json"
exit 0
SHELL
chmod +x "$stand_in"

run_readback() {
    STAND_IN_SIZES=$source_dir/cells/sizes.toml STAND_IN_FAIL=${fail:-} STAND_IN_GDS=$1 STAND_IN_JSON=$2 \
        "$readback" "$stand_in" "$source_dir"
}

run_readback "$scratch/good/fs_case.gds" "$cases/readback_match.json"
expect "readback script, matching cell" 0 $?
run_readback "$scratch/good/fs_case.gds" "$cases/readback_moved_1nm.json"
expect "readback script, shape moved by 1 nm" 1 $?
run_readback "$scratch/good/fs_case.gds" ""
expect "readback script, missing JSON" 1 $?
run_readback "" "$cases/readback_match.json"
expect "readback script, no GDS" 1 $?
fail=1 run_readback "$scratch/good/fs_case.gds" "$cases/readback_match.json"
expect "readback script, failed build" 1 $?
PYTHON_EXE= run_readback "$scratch/good/fs_case.gds" "$cases/readback_match.json"
expect "readback script, PYTHON_EXE unset" 1 $?
PYTHON_EXE=$scratch/no_such_python run_readback "$scratch/good/fs_case.gds" "$cases/readback_match.json"
expect "readback script, PYTHON_EXE missing" 1 $?

if [ "$failures" -ne 0 ]; then
    echo "$failures readback cases did not end as expected"
    exit 1
fi
echo "all readback cases ended as expected"
