#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# sar_flow.sh   hoap_sar through the stock OpenROAD flow
# -----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
design=$root/flow/hoap_sar
work=$root/build/flow
results=$work/results/ihp-sg13g2/hoap_sar/base
reports=$work/reports/ihp-sg13g2/hoap_sar/base
metrics=$work/logs/ihp-sg13g2/hoap_sar/base
logs=${SIGNOFF_DIR:-$work}
libraries=$flow_home/platforms/ihp-sg13g2/lib

fail() { echo "sar_flow: $*" >&2; exit 1; }

# Yosys' abc hangs with a long TMPDIR. CI may run with HOME empty or read-only.
export TMPDIR=/tmp
if [ -z "${HOME:-}" ] || [ ! -w "${HOME}" ]; then
  HOME=$(mktemp -d)
  export HOME
  trap 'rm -rf "$HOME"' EXIT
fi

# =============================================================================
# Flow
# =============================================================================

rm -rf "$work"
mkdir -p "$work" "$logs"

make -C "$flow_home" DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$logs/sar_flow.log" 2>&1 \
  || { tail -30 "$logs/sar_flow.log" >&2; fail "flow failed, see $logs/sar_flow.log"; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$metrics/6_report.json"; do
  [ -s "$file" ] || fail "flow stopped before the final stage: no $file"
done

# =============================================================================
# Figures
# =============================================================================

# detailed-route violations
violations=$(grep -oE '"detailedroute__route__drc_errors":[[:space:]]*[0-9]+' "$metrics/5_2_route.json" \
  | grep -oE '[0-9]+$' || true)
[ -n "$violations" ] || fail "no detailed-route violation count in $metrics/5_2_route.json"

# worst slack on the routed design with its parasitics
# One corner for each session, because a generated clock's latency mixes
# corners when several are loaded together.
cat > "$logs/sar_corner.tcl" <<'EOF'
read_liberty $::env(SAR_LIBERTY)
read_db $::env(SAR_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
read_spef $::env(SAR_RESULTS)/6_final.spef

foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} { error "no constrained $check path" }
    puts [format "slack %s %.4f" $check $slack]
}
report_checks -path_delay min_max -format full_clock_expanded
EOF

declare -A slack
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SAR_LIBERTY=$liberty SAR_RESULTS=$results SAR_SDC=$design/hoap_sar.sdc \
    openroad -exit -no_init -threads 2 "$logs/sar_corner.tcl" > "$logs/sar_sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $logs/sar_sta_$corner.log"
  for check in setup hold; do
    value=$(awk -v check="$check" '$1 == "slack" && $2 == check { print $3 }' "$logs/sar_sta_$corner.log")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at the $corner corner"
    slack[${check}_$corner]=$value
  done
done

# leakage of each corner from the flow's power report, in W
leakage() {
  awk -v corner="Corner: $1" '
    / report_power$/      { power = 1 }
    power && $0 == corner { found = 1 }
    found && $1 == "Total" { print $4; exit }' "$reports/6_finish.rpt"
}

echo "route_violations = $violations"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${slack[setup_$corner]}"
  echo "hold_slack_${corner}_ns = ${slack[hold_$corner]}"
done
for corner in slow fast; do
  watts=$(leakage "$corner" || true)
  if [[ $watts =~ ^[0-9.]+e[-+][0-9]+$ ]]; then
    awk -v corner="$corner" -v watts="$watts" 'BEGIN { printf "leakage_%s_nw = %.1f\n", corner, watts * 1e9 }'
  fi
done
