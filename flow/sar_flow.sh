#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow (sky130hd), then OpenSTA at four corners
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=$(realpath -m "${work:-build/flow}")
rm -rf "$work"
mkdir -p "$work"

# The flow runs on one thread because CI is charged by CPU time.
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "sar_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# static timing, one corner a session
corners=(slow fast slow_hot fast_cold)
logs=()
failed=0
for corner in "${corners[@]}"; do
  log=$work/sta_$corner.log
  logs+=("$log")
  if ! SAR_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM=sta_$corner \
      > "$log" 2>&1; then
    grep '^sta: ' "$log" >&2 || true
    echo "sar_flow: STA failed at $corner, see $log" >&2
    failed=1
  fi
done
if (( failed )); then
  exit 1
fi
setup=$(awk '$1 == "sta" && $3 == "setup_slack_ns" {print $4}' "${logs[@]}" | sort -g | head -n 1)
hold=$(awk '$1 == "sta" && $3 == "hold_slack_ns" {print $4}' "${logs[@]}" | sort -g | head -n 1)
count=$(cat "${logs[@]}" | grep -c '^sta .*_slack_ns ' || true)
if [[ $count != $((2 * ${#corners[@]})) ]]; then
  echo "sar_flow: STA gave $count of $((2 * ${#corners[@]})) slacks, see $work/sta_*.log" >&2
  exit 1
fi

# reports that must exist
reports=$work/reports/sky130hd/trim_sar/base
drc=$reports/5_route_drc.rpt
required=("$drc")
for corner in "${corners[@]}"; do
  required+=("$reports/sta_${corner}_checks.rpt")
done
for report in "${required[@]}"; do
  if [[ ! -f $report ]]; then
    echo "sar_flow: no report at $report" >&2
    exit 1
  fi
done

# routing violations
violations=$(grep -c '^ *violation type' "$drc" || true)
route_log=$work/logs/sky130hd/trim_sar/base/5_2_route.log
last=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -n 1 | grep -o '[0-9]*$' || true)
if [[ -z $last || $last != "$violations" ]]; then
  echo "sar_flow: $drc lists $violations violations, the route log ${last:-none}" >&2
  exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
