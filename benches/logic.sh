#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic.sh   Test-register testbenches in Icarus
# ---------------------------------------------------------------------------
set -uo pipefail

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic: $tool is missing" >&2
        exit 1
    fi
done

work="${SIGNOFF_DIR:-build/logic_bench}"
mkdir -p "$work"

# Compile and run one testbench, which must end with exactly one count line
run() {
    local bench=$1 figure=$2
    shift 2
    if ! iverilog -g2012 -o "$work/$bench.vvp" "$@"; then
        echo "logic: $bench does not compile" >&2
        return 1
    fi

    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
    local status=$?
    cat "$work/$bench.log"
    if [ "$status" -ne 0 ]; then
        echo "logic: $bench ended with status $status" >&2
        return 1
    fi
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$bench.log")" -ne 1 ]; then
        echo "logic: $bench printed no single '$figure = N' line" >&2
        return 1
    fi
}

# The reset test needs no model, so it runs even where the first bench fails.
failed=""
run logic_tb failures       benches/logic_tb.sv model/hacor_model.sv rtl/hacor_test.sv || failed+=" logic_tb"
run reset_tb reset_unknowns benches/reset_tb.sv rtl/hacor_test.sv                      || failed+=" reset_tb"
if [ -n "$failed" ]; then
    echo "logic: no count from$failed" >&2
    exit 1
fi
