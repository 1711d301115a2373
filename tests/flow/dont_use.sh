#!/bin/bash
set -u

if [ $# -ne 1 ]; then
    echo "usage: dont_use.sh SOURCE_DIR" >&2
    exit 1
fi
root=$(cd "$1" && pwd) || exit 1
flow=$root/tests/flow
case_dir=$root/tests/cases/dont_use

# TOOLS AND FILES
for tool in yosys openroad python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "FAIL $tool is not on PATH"
        exit 1
    fi
done
for name in PDK_ROOT FLOW_HOME; do
    if [ -z "${!name:-}" ]; then
        echo "FAIL $name is not set"
        exit 1
    fi
done
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
platform=$FLOW_HOME/platforms/ihp-sg13g2
export KIT_LIB=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export KIT_TECH_LEF=$kit/lef/sg13g2_tech.lef
export KIT_CELL_LEF=$kit/lef/sg13g2_stdcell.lef
export OUR_LEF_DIR=$root/lef
export PLATFORM_DIR=$platform
export RTL=$case_dir/dont_use_probe.v
export SDC=$case_dir/dont_use_probe.sdc
export TOP=dont_use_probe
shipped_lib=$root/lib/fitswing_ls_typ_1p20V_25C.lib
for file in "$KIT_LIB" "$KIT_TECH_LEF" "$KIT_CELL_LEF" "$OUR_LEF_DIR/fitswing_sites.lef" \
        "$OUR_LEF_DIR/fitswing_ddcd_4.lef" "$OUR_LEF_DIR/fitswing_rxen_1.lef" "$platform/setRC.tcl" \
        "$platform/make_tracks.tcl" "$RTL" "$SDC" "$shipped_lib" "$flow/synthesis.tcl" \
        "$flow/place_repair.tcl" "$flow/check_cells.py"; do
    if [ ! -r "$file" ]; then
        echo "FAIL cannot read $file"
        exit 1
    fi
done

if [ -n "${BUILD:-}" ]; then
    work=$BUILD/flow/dont_use
    rm -rf "$work"
    mkdir -p "$work" || exit 1
else
    work=$(mktemp -d /tmp/dont_use.XXXXXX) || exit 1
    trap 'rm -rf "$work"' EXIT
fi

# FLOW
# Runs synthesis and placement repair in work/NAME against the Liberty given.
run_flow() {
    local name=$1 label=$2 liberty=$3
    local build=$work/$name
    mkdir -p "$build" || return 1
    export OUR_LIB=$liberty BUILD_DIR=$build NETLIST=$build/synthesised.v
    if ! yosys -q -l "$build/yosys.log" -c "$flow/synthesis.tcl" > "$build/yosys.out" 2>&1; then
        echo "FAIL $label: Yosys failed, see the end of its log:"
        tail -n 5 "$build/yosys.log" "$build/yosys.out"
        return 1
    fi
    if ! openroad -exit -no_init -no_splash -threads 2 -log "$build/openroad.log" "$flow/place_repair.tcl" \
            > "$build/openroad.out" 2>&1; then
        echo "FAIL $label: OpenROAD failed, see the end of its log:"
        tail -n 5 "$build/openroad.out"
        return 1
    fi
    for file in synthesised.v repaired.v buffers.txt; do
        if [ ! -s "$build/$file" ]; then
            echo "FAIL $label: the flow wrote no $file"
            return 1
        fi
    done
    if [ "$(grep -cE '^(WIRE|PLACED|REPAIRED) ' "$build/openroad.out")" -ne 3 ]; then
        echo "FAIL $label: OpenROAD did not report the wire values and both slacks"
        return 1
    fi
    grep -E '^(WIRE|PLACED|REPAIRED) ' "$build/openroad.out" | sed "s/^/$label: /"
}

# SHIPPED LIBERTY
run_flow shipped shipped "$shipped_lib" || exit 1
python3 "$flow/check_cells.py" "$work/shipped/synthesised.v" "$work/shipped/repaired.v" \
    "$work/shipped/buffers.txt" | sed 's/^/shipped: /'
shipped=${PIPESTATUS[0]}
if [ "$shipped" -gt 1 ]; then
    echo "FAIL shipped: the reports could not be read"
    exit 1
fi

# LIBERTY WITHOUT DONT_USE
# The same flow on a copy without dont_use tells whether the attribute is what keeps our
# cells out. Its counts are reported and never fail the test.
open_lib=$work/fitswing_without_dont_use.lib
grep -Ev '^[[:space:]]*dont_use[[:space:]]*:[[:space:]]*true[[:space:]]*;?[[:space:]]*$' "$shipped_lib" > "$open_lib"
removed=$(( $(wc -l < "$shipped_lib") - $(wc -l < "$open_lib") ))
if grep -q dont_use "$open_lib"; then
    echo "FAIL without dont_use: a dont_use attribute is left that is not a line of its own"
    exit 1
fi
echo "without dont_use: $removed dont_use lines removed from a copy of the shipped Liberty"
run_flow without_dont_use "without dont_use" "$open_lib" || exit 1
probe=$(python3 "$flow/check_cells.py" --probe "$work/without_dont_use/synthesised.v" \
    "$work/without_dont_use/repaired.v" "$work/without_dont_use/buffers.txt") || {
    echo "FAIL without dont_use: the reports could not be read"
    exit 1
}
sed 's/^/without dont_use: /' <<< "$probe"
pattern='^summary synthesised=([0-9]+) repaired=([0-9]+) added_by_repair=([0-9]+) kit_buffers_inserted=[0-9]+ buffer_candidates=([0-9]+)$'
summary=$(grep -E "$pattern" <<< "$probe")
if ! [[ $summary =~ $pattern ]]; then
    echo "FAIL without dont_use: no summary line from the checker"
    exit 1
fi
if [ $((BASH_REMATCH[1] + BASH_REMATCH[2] + BASH_REMATCH[4])) -eq 0 ]; then
    echo "without dont_use: no fitswing cell is used or offered as a buffer even without dont_use, so this test cannot show that dont_use keeps them out"
else
    echo "without dont_use: fitswing cells in synthesis ${BASH_REMATCH[1]}, in the repaired design ${BASH_REMATCH[2]} (${BASH_REMATCH[3]} of them from repair), among usable buffers ${BASH_REMATCH[4]}"
fi

if [ "$shipped" -eq 0 ]; then
    echo "1 passed, 0 failed"
else
    echo "0 passed, 1 failed"
fi
exit "$shipped"
