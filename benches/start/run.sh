#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the folder holding ihp-sg13g2}"
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

run_deck() {
    deck=$1
    corner=$2
    case $corner in
        tt) supply=1.20 temperature=25 ;;
        ss) supply=1.08 temperature=125 ;;
        ff) supply=1.32 temperature=-40 ;;
        *) echo "run.sh: unknown corner $corner" >&2; return 2 ;;
    esac

    folder=$(mktemp -d "${TMPDIR:-/tmp}/fitswing_start.XXXXXX")
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"

    # The decks hold the tt lines; the corner is set by rewriting those three lines in a copy.
    sed -e "s/^\.lib cornerMOSlv\.lib mos_tt\$/.lib cornerMOSlv.lib mos_$corner/" \
        -e "s/^\.param supply=1\.20\$/.param supply=$supply/" \
        -e "s/^\.temp 25\$/.temp $temperature/" \
        "$here/$deck.sp" > "$folder/$deck.sp"
    if [ "$(grep -c -e "^\.lib cornerMOSlv\.lib mos_$corner\$" -e "^\.param supply=$supply\$" \
            -e "^\.temp $temperature\$" "$folder/$deck.sp")" -ne 3 ]; then
        echo "run.sh: $deck.sp lacks the corner lines" >&2
        rm -rf "$folder"
        return 1
    fi

    status=0
    (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || status=$?

    # Any of these makes the run void, whatever the exit status says.
    if [ $status -ne 0 ] || grep -q -i -e aborted -e "too small" -e error "$folder/$deck.log"; then
        echo "$deck $corner: void run, log kept in $folder/$deck.log" >&2
        return 1
    fi

    echo "# $deck $corner ($supply V, $temperature C)"
    sed -n 's/^result //p' "$folder/$deck.log"
    rm -rf "$folder"
}

if [ $# -eq 0 ]; then
    for corner in tt ss ff; do
        run_deck rxen_trip $corner
    done
    run_deck ddcd_link tt
elif [ "$1" = rxen_trip ] || [ "$1" = ddcd_link ]; then
    run_deck "$1" "${2:-tt}"
else
    echo "usage: run.sh [rxen_trip|ddcd_link [tt|ss|ff]]" >&2
    exit 2
fi
