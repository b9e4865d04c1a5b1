#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# flow.sh   hacor_test through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
log=$work/flow.log

# Tools
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "flow.sh: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi
for tool in openroad yosys; do
    if ! command -v "$tool" > /dev/null; then
        echo "flow.sh: $tool is missing" >&2
        exit 1
    fi
done

# abc hangs with a long TMPDIR or with TERM unset or dumb.
export TMPDIR=/tmp TERM=xterm
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# Run
# make runs in the work folder, because extraction writes to the current one.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        NUM_CORES=2 \
        > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "flow.sh: the flow failed, see $log" >&2
    exit 1
fi

# Figures
python3 flow/report.py "$work"
