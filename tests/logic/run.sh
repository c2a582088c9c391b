#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Icarus testbenches of the control logic
# ----------------------------------------------------------------------------
# Usage: tests/logic/run.sh [run folder]
# Every bench is compiled and run in the run folder (a new temporary folder
# when none is given). A bench that does not compile, or stops before its
# DONE line, counts as one failed case. An assertion of the model (an
# Icarus ERROR or FATAL line) counts as one failed case as well. A failed case
# named in tests/logic/misses is a listed miss: it is counted and printed, and
# only an unlisted failure sets the exit status.

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d -t logic.XXXXXX)}
mkdir -p "$work"

rtl=("$root/rtl/tracker.sv" "$root/rtl/lock_detect.sv")
control=("$root"/rtl/*.sv)
model=("$root/model/ldo_model.sv" "$root/model/divider_model.sv"
       "$root/model/dclo_model.sv" "$root/model/daplo_model.sv")
passed=0
failed=0
unknown=0
fail_log="$work/failures.txt"
: > "$fail_log"

# ----------------------------------------------------------------------------
# Running one bench
# ----------------------------------------------------------------------------
# run_bench NAME LOG TOP [iverilog arguments and sources]

run_bench() {
    local name=$1 log=$2 top=$3
    shift 3

    if ! iverilog -g2012 -o "$work/$name.vvp" -s "$top" "$@" > "$log" 2>&1; then
        echo "FAIL $name (compile, see $log)"
        failed=$((failed + 1))
        return
    fi

    vvp -n "$work/$name.vvp" >> "$log" 2>&1
    grep -E '^(PASS|FAIL|ERROR|INFO|RESET) ' "$log"
    grep -E '^FAIL ' "$log" >> "$fail_log"
    passed=$((passed + $(grep -c '^PASS ' "$log")))
    failed=$((failed + $(grep -c '^FAIL ' "$log")))

    local assertions
    assertions=$(grep -cE '^(ERROR|FATAL): ' "$log")
    if [ "$assertions" -gt 0 ]; then
        grep -E '^(ERROR|FATAL): ' "$log" | sed "s/^/FAIL $name model assertion: /"
        failed=$((failed + assertions))
    fi

    local count
    for count in $(awk '/^RESET / { print $3 }' "$log"); do
        unknown=$((unknown + count))
    done

    if ! grep -q "^DONE $top" "$log"; then
        echo "FAIL $name (stopped before the end, see $log)"
        failed=$((failed + 1))
    fi
}

# ----------------------------------------------------------------------------
# Tracker and lock detector
# ----------------------------------------------------------------------------

run_bench tracker_tb     "$work/tracker_tb.log"     tracker_tb \
    "$root/tests/logic/tracker_tb.sv" "${rtl[@]}"
run_bench lock_detect_tb "$work/lock_detect_tb.log" lock_detect_tb \
    "$root/tests/logic/lock_detect_tb.sv" "$root/rtl/lock_detect.sv"

# ----------------------------------------------------------------------------
# Control logic around the model
# ----------------------------------------------------------------------------
# The functional cases run on a noiseless oscillator at tt. Each corner's
# own cases run with the fit's period jitter.

for fit in tt ss ff; do
    run_bench "daplo_ctrl_tb_$fit" "$work/daplo_ctrl_tb_$fit.log" daplo_ctrl_tb \
        -I "$root/model/fits/$fit" \
        "$root/tests/logic/daplo_ctrl_tb.sv" "${model[@]}" "${control[@]}"
done
run_bench daplo_ctrl_tb_tt_noiseless "$work/daplo_ctrl_tb_tt_noiseless.log" daplo_ctrl_tb \
    -I "$root/model/fits/tt" -P daplo_ctrl_tb.NOISELESS=1 \
    "$root/tests/logic/daplo_ctrl_tb.sv" "${model[@]}" "${control[@]}"

# ----------------------------------------------------------------------------
# d_cosim wrapper
# ----------------------------------------------------------------------------
# The wrapper must build with a parameter file as a loop run writes it, and
# must refuse a file with a value out of range.

wrapper="$work/wrapper"
mkdir -p "$wrapper"

# Parameter files written by the loop bench's own code
loop_parameters() {
    (cd "$root/benches" && python3 -c "import loop; print(loop.logic_parameters(
        {'cc': 343, 'cf': 33}, $1, {'r': 6, 'q': 5, 'window': $2}), end='')")
}
wrapper_sources=("$root/rtl/tracker.sv" "$root/rtl/lock_detect.sv"
                 "$root/benches/loop_fine_step.sv" "$root/benches/loop_logic.sv")

loop_parameters 20 20 > "$wrapper/loop_logic_params.svh"
if (cd "$wrapper" && iverilog -g2012 -I. -s loop_logic -o loop_logic.vvp \
        "${wrapper_sources[@]}") > "$wrapper/build.log" 2>&1; then
    echo "PASS loop_logic_builds"
    passed=$((passed + 1))
else
    echo "FAIL loop_logic_builds (see $wrapper/build.log)"
    failed=$((failed + 1))
fi

for bad in "33 20 CT_START" "20 65 LOCK_WINDOW"; do
    set -- $bad
    loop_parameters "$1" "$2" > "$wrapper/loop_logic_params.svh"
    if (cd "$wrapper" && iverilog -g2012 -I. -s loop_logic -o rejected.vvp \
            "${wrapper_sources[@]}") > "$wrapper/reject.log" 2>&1; then
        echo "FAIL loop_logic_rejects_range ($3 out of range was accepted)"
        failed=$((failed + 1))
    elif grep -q "$3 is outside" "$wrapper/reject.log"; then
        echo "PASS loop_logic_rejects_range ($3)"
        passed=$((passed + 1))
    else
        echo "FAIL loop_logic_rejects_range (see $wrapper/reject.log)"
        failed=$((failed + 1))
    fi
done

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
# The control logic must elaborate and map in Yosys as the flow reads it.

if yosys -q -p "read_slang ${control[*]}; synth -top daplo_ctrl; check -assert" \
        > "$work/yosys.log" 2>&1; then
    echo "PASS daplo_ctrl_synthesises"
    passed=$((passed + 1))
else
    echo "FAIL daplo_ctrl_synthesises (see $work/yosys.log)"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed, $unknown unknown outputs after reset"

# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
# Only failures of whole cases can be listed. A failed build, a stopped bench
# or a model assertion always sets the exit status.

misses="$root/tests/logic/misses"
unlisted=$((failed - $(wc -l < "$fail_log")))
while read -r prefix case rest; do
    reason=$(awk -v name="$case" '$1 == name { $1 = ""; sub(/^ +/, ""); print; exit }' \
                 "$misses" 2>/dev/null)
    if [ -n "$reason" ]; then
        echo "MISS $case is a listed miss: $reason"
    else
        unlisted=$((unlisted + 1))
    fi
done < "$fail_log"

[ "$unlisted" -eq 0 ] && [ "$passed" -gt 0 ] && [ "$unknown" -eq 0 ]
