#!/bin/sh
set -u

run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run" || exit 1

# compile and run one testbench, then print its single figure line
simulate() {
    top=$1
    figure=$2
    shift 2

    if ! iverilog -g2012 -s "$top" -o "$run/$top.vvp" "$@" > "$run/$top.compile.log" 2>&1; then
        cat "$run/$top.compile.log" >&2
        echo "logic: $top does not compile" >&2
        return 1
    fi

    timeout 600 vvp -n "$run/$top.vvp" > "$run/$top.log" 2>&1
    status=$?
    grep -e '^FAIL' -e 'FATAL' -e "^$top:" "$run/$top.log" >&2
    if [ "$status" -ne 0 ]; then
        echo "logic: $top stopped with exit status $status" >&2
        return 1
    fi

    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$run/$top.log")
    if [ "$lines" -ne 1 ]; then
        echo "logic: $top printed $lines lines of $figure" >&2
        return 1
    fi
    grep "^$figure = " "$run/$top.log"
}

# the ideal model set is written fresh for every run
params="$run/ideal.params"
python3 model/model_fit.py ideal "$params" || exit 1

failures=$(simulate logic_tb failures -Plogic_tb.PARAMS="\"$params\"" \
    rtl/phase_gen.sv model/channel_model.sv tests/rtl/logic_tb.sv) || exit 1
unknown=$(simulate reset_tb unknown_outputs rtl/phase_gen.sv tests/rtl/reset_tb.sv) || exit 1

echo "$failures"
echo "$unknown"
