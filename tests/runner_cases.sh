#!/bin/bash
# Usage: runner_cases.sh FITSWING_BINARY SOURCE_DIR
set -u

if [ $# -ne 2 ]; then
    echo "usage: runner_cases.sh FITSWING_BINARY SOURCE_DIR" >&2
    exit 1
fi
tool=$1
source_dir=$2
cases=tests/cases
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

pass() {
    echo "ok   $1: $2"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1: $2"
    failed=$((failed + 1))
}

# Runs fitswing sim into $work/NAME with the arguments given; the status lands in $status.
run_sim() {
    local name=$1
    shift
    status=0
    "$tool" sim "$@" --out "$work/$name" > "$work/$name.stdout" 2> "$work/$name.stderr" || status=$?
}

# What the run printed, on one line.
output() {
    cat "$work/$1.stdout" "$work/$1.stderr" | tr '\n' ' '
}

# The value that the run printed for DECK: NAME = VALUE, or nothing.
figure() {
    sed -n "s|^$2: $3 = ||p" "$work/$1.stdout"
}

# Whether VALUE lies within LOW and HIGH.
within() {
    awk -v value="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(value != "" && value + 0 >= low && value + 0 <= high) }'
}

# Expects a void run: a non-zero exit, and a message that names the deck, the words and a log that exists.
expect_void() {
    local name=$1 deck=$2 words=$3
    shift 3
    run_sim "$name" "$deck" "$@"
    local log
    log=$(sed -n 's/.*void run: .*; see //p' "$work/$name.stderr" | head -1)
    if [ $status -eq 0 ]; then
        fail "$name" "exit status 0"
    elif ! grep -q -F -- "$deck: void run: " "$work/$name.stderr"; then
        fail "$name" "the message does not name the deck: $(head -1 "$work/$name.stderr")"
    elif ! grep -q -F -- "$words" "$work/$name.stderr"; then
        fail "$name" "the message lacks '$words': $(head -1 "$work/$name.stderr")"
    elif [ -z "$log" ] || [ ! -f "$log" ]; then
        fail "$name" "the message names no log that exists: $(head -1 "$work/$name.stderr")"
    elif [ -s "$work/$name.stdout" ]; then
        fail "$name" "figures were printed: $(head -1 "$work/$name.stdout")"
    else
        pass "$name" "$(head -1 "$work/$name.stderr")"
    fi
}

# Expects a refusal before anything runs: a non-zero exit, the words in the message, and no run folder.
expect_refusal() {
    local name=$1 words=$2
    shift 2
    run_sim "$name" "$@"
    if [ $status -eq 0 ]; then
        fail "$name" "exit status 0"
    elif ! grep -q -F -- "$words" "$work/$name.stderr"; then
        fail "$name" "the message lacks '$words': $(head -1 "$work/$name.stderr")"
    elif [ -e "$work/$name" ]; then
        fail "$name" "runs were started in $work/$name"
    else
        pass "$name" "$(head -1 "$work/$name.stderr")"
    fi
}

cd "$source_dir" || exit 1
if [ -z "${PDK_ROOT:-}" ]; then
    echo "FAIL runner_cases: PDK_ROOT is not set, so no deck can run"
    echo "0 passed, 1 failed"
    exit 1
fi

# GOOD RUNS
good=$cases/runner_good.sp
run_sim good "$good" --jobs 1
settled=$(figure good "$good" settled)
delay=$(figure good "$good" delay)
folder=$work/good/runner_good/worker1
if [ $status -ne 0 ]; then
    fail good "exit status $status: $(output good)"
elif [ "$(figure good "$good" complete)" != 1 ] || ! within "$settled" 1.19 1.21 ||
     [ "$(figure good "$good" temperature)" != 25 ] || ! within "$delay" 5e-10 6e-10; then
    fail good "figures other than expected: $(output good)"
elif [ "$(cut -d: -f2 "$work/good.stdout" | LC_ALL=C sort)" != "$(cut -d: -f2 "$work/good.stdout")" ]; then
    fail good "the figures are not sorted by name"
elif [ ! -s "$folder/run.sp" ] || [ ! -s "$folder/run.log" ] || [ ! -s "$folder/.spiceinit" ]; then
    fail good "the run folder $folder lacks run.sp, run.log or .spiceinit"
elif ! grep -q -F ".include $source_dir/tests/cases/runner_load.sp" "$folder/run.sp"; then
    fail good "\$ROOT in the deck's .include was not replaced by the project's root"
else
    pass good "$(sed "s|^$good: ||" "$work/good.stdout" | paste -s -d ',')"
fi

run_sim slow_corner "$good" --corner ss
if [ $status -ne 0 ] || ! within "$(figure slow_corner "$good" settled)" 1.07 1.09 ||
   [ "$(figure slow_corner "$good" temperature)" != 125 ] ||
   ! grep -q '^\.lib .*/cornerMOSlv\.lib mos_ss$' "$work/slow_corner/runner_good/worker1/run.sp"; then
    fail slow_corner "not run at 1.08 V, 125 C and mos_ss: $(output slow_corner)"
else
    pass slow_corner "settled = $(figure slow_corner "$good" settled), temperature = 125"
fi

run_sim overrides "$good" --corner ff --vdd 0.9 --temp 60
if [ $status -ne 0 ] || ! within "$(figure overrides "$good" settled)" 0.89 0.91 ||
   [ "$(figure overrides "$good" temperature)" != 60 ]; then
    fail overrides "--vdd 0.9 --temp 60 did not hold: $(output overrides)"
else
    pass overrides "settled = $(figure overrides "$good" settled), temperature = 60"
fi

# The deck sets rload=1k; --set must win, and twice the resistance gives twice the delay.
run_sim set_parameter "$good" --set rload=2k
doubled=$(figure set_parameter "$good" delay)
if [ $status -ne 0 ] || [ -z "$delay" ] || ! within "$doubled" "$(awk -v d="$delay" 'BEGIN { print 1.98 * d }')" \
        "$(awk -v d="$delay" 'BEGIN { print 2.02 * d }')"; then
    fail set_parameter "delay $doubled with rload=2k against $delay with 1k: $(output set_parameter)"
else
    pass set_parameter "delay $delay s at rload=1k, $doubled s at rload=2k"
fi

# The receiver's own netlist from the tool, on the kit's transistor models.
cell=$cases/runner_cell.sp
if ! "$tool" netlist fitswing_rxen_1 > "$work/rxen.spice" 2> "$work/rxen.stderr"; then
    fail netlist "fitswing netlist failed: $(cat "$work/rxen.stderr")"
else
    run_sim netlist "$cell" --netlist "$work/rxen.spice"
    trip=$(figure netlist "$cell" trip)
    if [ $status -ne 0 ] || ! within "$trip" 0.5 0.7; then
        fail netlist "no trip point near VDD/2: $(output netlist)"
    else
        pass netlist "trip = $trip V"
    fi
fi

# Results come in the order of the decks, whichever ends first.
run_sim order "$cell" "$good" "$cell" --netlist "$work/rxen.spice" --jobs 3
decks=$(cut -d: -f1 "$work/order.stdout" | uniq | tr '\n' ' ')
if [ $status -ne 0 ] || [ "$decks" != "$cell $good $cell " ]; then
    fail order "decks printed as: $decks $(output order)"
else
    pass order "$decks"
fi

# The title holds the word error, and the option listing prints "Truncation error correction:".
benign=$cases/runner_benign.sp
run_sim benign "$benign"
log=$work/benign/runner_benign/worker1/run.log
if [ $status -ne 0 ]; then
    fail benign "exit status $status: $(output benign)"
elif ! grep -q -i "^circuit: error budget" "$log" || ! grep -q "^Truncation error correction:" "$log"; then
    fail benign "the log lacks the benign lines that this case is for"
elif ! within "$(figure benign "$benign" settled)" 1.0 1.2; then
    fail benign "no settled figure"
else
    pass benign "the title and the option listing did not void the run"
fi

# The completion figure may come from the post command, which sees the run's corner and folder.
missing=$cases/runner_missing.sp
post='echo "complete = 1"
echo "post_vdd = $SIGNOFF_VDD"
echo "post_temp = $SIGNOFF_TEMP"
[ "$SIGNOFF_CORNER $SIGNOFF_PROCESS" = "slow_1p08V_125C ss" ] && echo "corner_seen = 1"
[ -s "$SIGNOFF_DIR/run.log" ] && echo "folder_seen = 1"
[ -f tests/runner_cases.sh ] && echo "root_seen = 1"
echo "rload_seen = $SIGNOFF_RLOAD"'
run_sim post_figures "$missing" --corner ss --set rload=1500 --post "$post"
expected="complete = 1|corner_seen = 1|folder_seen = 1|post_temp = 125|post_vdd = 1.08|rload_seen = 1500|root_seen = 1"
got=$(sed -n "s|^$missing: ||p" "$work/post_figures.stdout" | grep -v '^settled = ' | paste -s -d '|')
if [ $status -ne 0 ] || [ "$got" != "$expected" ]; then
    fail post_figures "expected $expected, got $got: $(output post_figures)"
else
    pass post_figures "$got"
fi

# VOID RUNS
expect_void abort $cases/runner_abort.sp "Timestep too small" --jobs 1

# The abort case proves something only while ngspice itself exits 0 on it.
folder=$work/abort/runner_abort/worker1
ngspice_status=0
(cd "$folder" && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > again.log 2>&1) || ngspice_status=$?
if [ $ngspice_status -ne 0 ]; then
    fail abort_exit_status "ngspice exits $ngspice_status on the abort case, so the log check is not what voids it"
elif ! grep -q "Timestep too small" "$folder/again.log" || ! grep -q "^peak  *= " "$folder/again.log" ||
     ! grep -q "^complete = 1$" "$folder/again.log"; then
    fail abort_exit_status "the abort case no longer aborts part-way with its figures printed"
else
    pass abort_exit_status "ngspice exits 0 on runner_abort.sp and prints peak and complete = 1 after the abort"
fi

expect_void garbled $cases/runner_garbled.sp "garbled figure 'settled_mv = 1199.9mV'"
expect_void missing $cases/runner_missing.sp "no completion figure 'complete' in run.log"
expect_void exit_status $cases/runner_exit.sp "ngspice exited with status 3"
expect_void own_temperature $cases/runner_own_temperature.sp "the deck ran at 25 C, not 125 C" --corner ss
expect_void no_analysis $cases/runner_no_analysis.sp "the deck ran no analysis"
expect_void post_fails $cases/runner_post_fails.sp "the post command exited with status 3" \
    --post 'echo "energy = 1"; exit 3'
expect_void post_file_missing $cases/runner_post_fails.sp "no_such_post.sh" --post "sh $cases/no_such_post.sh"
expect_void post_garbled $cases/runner_post_fails.sp "post.log line 1: garbled figure 'energy = 2fJ'" \
    --post 'echo "energy = 2fJ"'
expect_void post_twice $cases/runner_post_fails.sp "post.log line 1: complete = 0, but run.log line" \
    --post 'echo "complete = 0"'

# After a void run no other run starts, so the void run's folder stays as it was.
run_sim stops_after_void $cases/runner_garbled.sp "$good" --jobs 1
if [ $status -eq 0 ] || ! grep -q "1 more run was not started" "$work/stops_after_void.stderr"; then
    fail stops_after_void "expected a void run and one not started: $(output stops_after_void)"
elif [ -e "$work/stops_after_void/runner_good" ] ||
     [ ! -s "$work/stops_after_void/runner_garbled/worker1/run.log" ]; then
    fail stops_after_void "the deck after the void run was started, or the void run's folder is gone"
else
    pass stops_after_void "$(tail -1 "$work/stops_after_void.stderr")"
fi

# REFUSALS
kit_root=$PDK_ROOT
unset PDK_ROOT
expect_refusal pdk_root_unset "PDK_ROOT is not set" "$good"
export PDK_ROOT=$work/nokit
expect_refusal pdk_root_nokit "holds no ihp-sg13g2 kit" "$good"
export PDK_ROOT=$kit_root
expect_refusal missing_deck "$cases/runner_no_such.sp: no such file" "$good" $cases/runner_no_such.sp
expect_refusal missing_netlist "no_such.spice: no such file" "$good" --netlist $cases/no_such.spice
expect_refusal unknown_corner "unknown corner 'nokit_corner'" "$good" --corner nokit_corner
expect_refusal vdd_parameter "give it with --vdd or --temp" "$good" --set vdd=1.0
expect_refusal bad_setting "expected NAME=VALUE" "$good" --set rload
expect_refusal no_workers "at least one worker" "$good" --jobs 0

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
