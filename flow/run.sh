#!/usr/bin/env bash
# ==============================================================================
# run.sh  logic through the stock OpenROAD flow, with figures
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work=$PWD/build/flow
block=sky130hd/mountfold_logic
stage=$block/base
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# A fresh run, so that no report of an earlier one is read
rm -rf "$work"/{logs,objects,reports,results}/$block
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Slack, one corner's Liberty at a time
# ------------------------------------------------------------------------------
setting() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

corners=$(setting CORNERS)
[ -n "$corners" ] || { echo "no CORNERS in flow/config.mk" >&2; exit 1; }
for corner in $corners; do
    case $corner in
        slow) rc=max ;;
        fast) rc=min ;;
        *)    echo "no RC rules for corner $corner" >&2; exit 1 ;;
    esac
    libs=$(setting "${corner^^}_LIB_FILES")
    [ -n "$libs" ] || { echo "no Liberty for corner $corner" >&2; exit 1; }
    if ! SLACK_ODB=$work/results/$stage/6_final.odb \
         SLACK_LIB=$libs \
         SLACK_SDC=$PWD/flow/mountfold_logic.sdc \
         SLACK_SPEF=$work/results/$stage/slack_$corner.spef \
         SLACK_RC_RULES=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre \
         openroad -exit -no_init -no_splash -threads 1 flow/corner_slack.tcl \
         > "$work/reports/$stage/slack_$corner.rpt" 2>&1; then
        tail -n 20 "$work/reports/$stage/slack_$corner.rpt" >&2
        echo "timing at corner $corner failed" >&2
        exit 1
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# shellcheck disable=SC2086
python3 flow/figures.py --reports "$work/reports/$stage" --logs "$work/logs/$stage" \
    --corners $corners
