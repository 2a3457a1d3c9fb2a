#!/usr/bin/env bash
# trim_sar through the kit's stock OpenROAD flow, timed at each Liberty corner alone
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?flow: FLOW_HOME is not set}" "${PDK_ROOT:?flow: PDK_ROOT is not set}"
if [ -n "${FLOW_WORK:-}" ]; then work=$FLOW_WORK
elif [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/orfs
else work=$root/build/flow; fi
fail() { echo "flow: $*" >&2; exit 1; }
mkdir -p "$work"; work=$(cd "$work" && pwd)
case "$work" in "$FLOW_HOME"*|/opt/*) fail "build folder $work is under /opt";; esac

# Empty only a folder that this script made (its marker), or an empty one.
if [ -n "$(ls -A "$work")" ] && [ ! -f "$work/.trim_sar_flow" ]; then
  fail "$work is not empty and was not made by flow/run.sh; name another FLOW_WORK"
fi
find "$work" -mindepth 1 -delete
touch "$work/.trim_sar_flow"
hooks=$work/hooks
mkdir -p "$hooks"

# The hooks that config.mk names (signoff help closing, "Every kit" and "ihp-sg13g2").
# Tracks on the cells' grid: 0.48 um in x, 0.42 um in y on Metal1 to Metal5; TopMetal as stock.
cat > "$hooks/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
# Global routing: 0.3 layer adjustment (stock 0.05).
cat > "$hooks/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL
# After the tree: the SDC again with the tree built (port delays from the mean clock arrival),
# then the timing repair that SKIP_CTS_REPAIR_TIMING left out, and legalisation.
cat > "$hooks/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# --- The flow: synthesis to GDS (make finish; `make lvs` is not used).
start=$(date +%s)
log=$work/flow.log
if ! make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
     DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     FLOW_PROJECT="$root" FLOW_HOOKS="$hooks" NUM_CORES=2 finish > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the ORFS flow failed (log $log)"
fi
res=$work/results/ihp-sg13g2/trim_sar/base
rpt=$work/reports/ihp-sg13g2/trim_sar/base
logs=$work/logs/ihp-sg13g2/trim_sar/base

# The kit's KLayout deck as the flow installs it (make drc: sg13g2_minimal.lydrc on 6_final.gds).
if ! make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
     DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     FLOW_PROJECT="$root" FLOW_HOOKS="$hooks" NUM_CORES=2 drc > "$work/drc.log" 2>&1; then
  tail -n 30 "$work/drc.log" >&2
  fail "the flow's KLayout DRC failed (log $work/drc.log)"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s (log $log)" >&2
for file in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.gds" "$rpt/5_route_drc.rpt" \
            "$logs/5_2_route.json" "$rpt/6_drc.lyrdb"; do
  [ -s "$file" ] || [ "$file" = "$rpt/5_route_drc.rpt" -a -f "$file" ] || fail "no $file"
done

# Detailed routing's DRC violations after its last iteration (the flow's metric; 5_route_drc.rpt
# lists them).
drt=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit("bad detailedroute__route__drc_errors: %r" % (value,))
print(value)
PY
) || fail "can't read the detailed-route DRC count from $logs/5_2_route.json"

# The KLayout deck's violations, less its density rules (Metal, Activ, GatPoly and TopMetal
# density or coverage over the die or an 800 um window): a macro this small is filled with the
# chip around it. Those are counted and logged, not added.
klayout_drc=$(python3 - "$rpt/6_drc.lyrdb" <<'PY'
import sys
import xml.etree.ElementTree as ET
root = ET.parse(sys.argv[1]).getroot()
about = {}
def walk(cats, prefix=""):
    for cat in cats.findall("category"):
        name = prefix + cat.findtext("name", "").strip("'")
        about[name] = cat.findtext("description", "")
        sub = cat.find("categories")
        if sub is not None:
            walk(sub, name + ".")
walk(root.find("categories"))
counted, density = 0, 0
for item in root.find("items").findall("item"):
    name = item.findtext("category", "").strip("'")
    text = about.get(name, "").lower()
    if "density" in text or "coverage" in text:
        density += 1
    else:
        counted += 1
        print("klayout DRC:", name, about.get(name, ""), file=sys.stderr)
print("klayout DRC: %d density or coverage items left out" % density, file=sys.stderr)
print(counted)
PY
) || fail "can't read $rpt/6_drc.lyrdb"

# --- One Liberty corner at a time (flow/report.tcl).
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A figure
for corner in slow fast; do
  case $corner in
    slow) view=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) view=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  out=$work/timing_$corner.log
  if ! REPORT_LIB=$view REPORT_ODB=$res/6_final.odb REPORT_SPEF=$res/6_final.spef \
       REPORT_SDC=$root/flow/trim_sar.sdc REPORT_OUT=$work/timing_$corner.rpt \
       openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" > "$out" 2>&1; then
    tail -n 20 "$out" >&2
    fail "timing at the $corner corner failed (log $out)"
  fi
  for name in setup_slack_ns hold_slack_ns antenna_nets unrouted_nets; do
    value=$(sed -nE "s/^$name = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$out")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single '$name' line in $out"
    figure[$corner.$name]=$value
  done
  echo "flow: $corner: setup ${figure[$corner.setup_slack_ns]} ns, hold ${figure[$corner.hold_slack_ns]} ns (report $work/timing_$corner.rpt)" >&2
done

# route_violations sums detailed routing's DRC violations, the KLayout deck's violations outside
# its density rules, and, on the final database, the nets that break the antenna rule and the
# signal nets left without a wire (worst of the two sessions; both read the same database).
antenna=$(printf '%s\n' "${figure[slow.antenna_nets]}" "${figure[fast.antenna_nets]}" | sort -n | tail -1)
unrouted=$(printf '%s\n' "${figure[slow.unrouted_nets]}" "${figure[fast.unrouted_nets]}" | sort -n | tail -1)
echo "flow: detailed-route DRC $drt, KLayout DRC $klayout_drc, antenna nets $antenna, unrouted nets $unrouted" >&2
echo "flow: whole run took $(( $(date +%s) - start )) s" >&2

min() { python3 -c 'import sys; print("%.4f" % min(float(a) for a in sys.argv[1:]))' "$@"; }
setup=$(min "${figure[slow.setup_slack_ns]}" "${figure[fast.setup_slack_ns]}")
hold=$(min "${figure[slow.hold_slack_ns]}" "${figure[fast.hold_slack_ns]}")
echo "route_violations = $(( drt + klayout_drc + antenna + unrouted ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
