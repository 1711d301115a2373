#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding ihp-sg13g2}"
: "${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module}"
magic_folder=$PDK_ROOT/ihp-sg13g2/libs.tech/magic
out=$root/build/coupling

rm -rf "$out"
mkdir -p "$out"

# DRAW
cases=$("$PYTHON_EXE" "$here/draw.py" "$out")
[ -n "$cases" ] || { echo "run.sh: draw.py named no case" >&2; exit 1; }

# EXTRACT
for length in 100 200; do
    for case in $cases; do
        folder=$out/$length/$case
        mkdir -p "$folder"
        status=0
        (cd "$folder" && COUPLING_GDS=$out/coupling_$length.gds COUPLING_CELL=$case \
            magic -dnull -noconsole -rcfile "$magic_folder/ihp-sg13g2.magicrc" "$here/extract.tcl" \
            < /dev/null > extract.log 2>&1) || status=$?

        # Magic can stop early with status 0, so the last line of the script must be in the log too.
        if [ $status -ne 0 ] || ! grep -q "^EXTRACTED $case\$" "$folder/extract.log" \
                || [ ! -s "$folder/$case.spice" ]; then
            echo "run.sh: Magic failed on $case at $length um, see $folder/extract.log" >&2
            exit 1
        fi
    done
done

# TABLE
version=$(magic --version)
# shellcheck disable=SC2086
"$PYTHON_EXE" "$here/table.py" "$out" "$magic_folder/ihp-sg13g2-extract.tech" "$version" $cases > "$out/coupling.md"
cat "$out/coupling.md"
