#!/bin/sh
set -u

build=build/rtl
mkdir -p "$build" || exit 1
status=0

run_bench() {
    name=$1
    figure=$2
    rm -f "$build/$name.vvp" "$build/$name.log"
    if ! iverilog -g2012 -o "$build/$name.vvp" rtl/hulda_ctrl.sv "tb/$name.sv" 2> "$build/$name.compile.log"; then
        cat "$build/$name.compile.log" >&2
        echo "$name: compilation failed" >&2
        status=1
        return
    fi
    if ! vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
        echo "$name: simulation failed" >&2
        status=1
    fi
    # a figure counts only if the log has exactly one line of it
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$build/$name.log")
    if [ "$lines" -ne 1 ]; then
        grep -E "FAIL|ERROR|FATAL" "$build/$name.log" | head -20 >&2
        echo "$name: no $figure line" >&2
        status=1
        return
    fi
    grep "^sine:" "$build/$name.log"
    grep "^$figure = " "$build/$name.log"
}

run_bench hulda_ctrl_tb failures
run_bench hulda_reset_tb unknown_outputs
exit $status
