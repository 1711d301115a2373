#!/usr/bin/env bash
set -u

if [ $# -ne 2 ]; then
    echo "usage: gds_readback.sh FITSWING_BINARY SOURCE_DIR" >&2
    exit 1
fi
binary=$1
source_dir=$(cd "$2" && pwd) || exit 1
case $binary in
    /*) ;;
    */*) binary=$PWD/$binary ;;
esac

# The comparer needs the Python that has klayout.db, so no other interpreter is tried in its place.
if [ -z "${PYTHON_EXE:-}" ]; then
    echo "gds_readback: PYTHON_EXE is not set" >&2
    exit 1
fi
if [ ! -x "$PYTHON_EXE" ] && ! command -v "$PYTHON_EXE" > /dev/null; then
    echo "gds_readback: PYTHON_EXE '$PYTHON_EXE' is not an executable" >&2
    exit 1
fi

scratch=$(mktemp -d) || exit 1
trap 'rm -rf "$scratch"' EXIT

# BUILD
cd "$source_dir" || exit 1
if ! "$binary" build --sizes "$source_dir/cells/sizes.toml" --out "$scratch" --shapes; then
    echo "gds_readback: $binary build failed" >&2
    exit 1
fi

# PAIR GDS AND JSON
shopt -s nullglob
gds_files=("$scratch"/gds/*.gds)
if [ ${#gds_files[@]} -eq 0 ]; then
    echo "gds_readback: the build wrote no GDS files" >&2
    exit 1
fi
status=0
for json in "$scratch"/shapes/*.json; do
    cell=$(basename "$json" .json)
    if [ ! -e "$scratch/gds/$cell.gds" ]; then
        echo "$cell: FAIL: shapes JSON without a GDS file"
        status=1
    fi
done

# COMPARE
for gds in "${gds_files[@]}"; do
    "$PYTHON_EXE" "$source_dir/tests/gds_readback.py" "$scratch/shapes" "$gds" || status=1
done
exit $status
