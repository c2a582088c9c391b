#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Icarus testbenches of the tracker logic
# ----------------------------------------------------------------------------
# Usage: tests/logic/run.sh [run folder]
# Every bench is compiled and run in the run folder (a new temporary folder
# when none is given). A bench that does not compile, or stops before its
# DONE line, counts as one failed case.

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$(mktemp -d -t logic.XXXXXX)}
mkdir -p "$work"

rtl=("$root/rtl/tracker.sv" "$root/rtl/lock_detect.sv")
passed=0
failed=0

# ----------------------------------------------------------------------------
# Self-checking benches
# ----------------------------------------------------------------------------

run_bench() {
    local name=$1
    shift
    local log="$work/$name.log"

    if ! iverilog -g2012 -o "$work/$name.vvp" -s "$name" \
            "$root/tests/logic/$name.sv" "$@" > "$log" 2>&1; then
        echo "FAIL $name (compile, see $log)"
        failed=$((failed + 1))
        return
    fi

    vvp -n "$work/$name.vvp" >> "$log" 2>&1
    grep -E '^(PASS|FAIL|ERROR|INFO) ' "$log"
    passed=$((passed + $(grep -c '^PASS ' "$log")))
    failed=$((failed + $(grep -c '^FAIL ' "$log")))
    if ! grep -q "^DONE $name " "$log"; then
        echo "FAIL $name (stopped before the end, see $log)"
        failed=$((failed + 1))
    fi
}

run_bench tracker_tb     "${rtl[@]}"
run_bench lock_detect_tb "$root/rtl/lock_detect.sv"

# ----------------------------------------------------------------------------
# d_cosim wrapper
# ----------------------------------------------------------------------------
# The wrapper must build with a parameter file as a loop run writes it, and
# must refuse a file with a value out of range.

wrapper="$work/wrapper"
mkdir -p "$wrapper"

printf 'localparam int CT_START = 20;\nlocalparam int D        = 1;\n' \
    > "$wrapper/loop_logic_params.svh"
if (cd "$wrapper" && iverilog -g2012 -I. -s loop_logic -o loop_logic.vvp \
        "${rtl[@]}" "$root/benches/loop_logic.sv") > "$wrapper/build.log" 2>&1; then
    echo "PASS loop_logic_builds"
    passed=$((passed + 1))
else
    echo "FAIL loop_logic_builds (see $wrapper/build.log)"
    failed=$((failed + 1))
fi

printf 'localparam int CT_START = 33;\nlocalparam int D        = 1;\n' \
    > "$wrapper/loop_logic_params.svh"
if (cd "$wrapper" && iverilog -g2012 -I. -s loop_logic -o rejected.vvp \
        "${rtl[@]}" "$root/benches/loop_logic.sv") > "$wrapper/reject.log" 2>&1; then
    echo "FAIL loop_logic_rejects_range (CT_START = 33 was accepted)"
    failed=$((failed + 1))
elif grep -q "CT_START is outside" "$wrapper/reject.log"; then
    echo "PASS loop_logic_rejects_range"
    passed=$((passed + 1))
else
    echo "FAIL loop_logic_rejects_range (see $wrapper/reject.log)"
    failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
