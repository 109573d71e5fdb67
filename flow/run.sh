#!/bin/bash
# Place and route the search logic with the stock flow, then print its figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?set FLOW_HOME to the flow folder}"

# Each run starts empty, so no figure can come from an earlier run.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# Violations add up the router's DRC markers, antenna nets and the final slew, capacitance
# and fanout violations. Slack is the worst over the slow and fast corners.
python3 - "$work/logs/ihp-sg13g2/vref_sar/base" <<'PYTHON'
import json
import sys
from pathlib import Path

logs = Path(sys.argv[1])

def metrics(stage):
    path = logs / f"{stage}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")

def figure(values, key):
    try:
        return float(values[key])
    except (KeyError, TypeError, ValueError):
        sys.exit(f"the flow reported no {key}")

route = metrics("5_2_route")
final = metrics("6_report")
violations = sum(figure(values, key) for values, key in [
    (route, "detailedroute__route__drc_errors"),
    (route, "detailedroute__antenna__violating__nets"),
    (final, "finish__timing__drv__max_slew"),
    (final, "finish__timing__drv__max_cap"),
    (final, "finish__timing__drv__max_fanout"),
])
print(f"violations = {int(violations)}")
print(f"setup_slack_ns = {figure(final, 'finish__timing__setup__ws'):.3f}")
print(f"hold_slack_ns = {figure(final, 'finish__timing__hold__ws'):.3f}")
PYTHON
