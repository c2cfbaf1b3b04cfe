#!/usr/bin/env bash
# lrc_calctrl flow
# The stock ORFS flow on sky130hd for rtl/lrc_calctrl.sv, then the routed design's figures:
#   setup_slack_ns  worst setup slack at the slow corner: OpenSTA on 6_final.odb with 6_final.spef
#   hold_slack_ns   worst hold slack at the fast corner: the same session
#   violations      entries of reports/5_route_drc.rpt (detailed route) plus check_antennas on 6_final.odb
#   leakage_nw      leakage of every cell of 6_final.odb on the typical Liberty (tt, 25 C, 1.80 V)
# Build output goes under $SIGNOFF_DIR, or under a new folder in /tmp when run by hand.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
die() { echo "flow: $*" >&2; exit 1; }

# tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for f in ss_n40C_1v60 ff_n40C_1v95 tt_025C_1v80; do
  [ -f "$lib/sky130_fd_sc_hd__$f.lib" ] || die "missing Liberty $f"
done
for t in make yosys openroad klayout; do
  command -v "$t" >/dev/null || die "missing tool $t"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then run=$SIGNOFF_DIR/flow; else run=$(mktemp -d /tmp/lrc_flow.XXXXXX); fi
rm -rf "$run/orfs"
mkdir -p "$run"
work=$run/orfs
echo "flow: building in $run" >&2

# stock flow, synthesis to 6_final, on one core
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    finish >"$run/orfs.log" 2>&1; then
  tail -n 30 "$run/orfs.log" >&2
  die "ORFS failed (log $run/orfs.log)"
fi
res=$work/results/sky130hd/lrc_calctrl/base
rpt=$work/reports/sky130hd/lrc_calctrl/base
for f in "$res/6_final.odb" "$res/6_final.sdc" "$res/6_final.spef"; do
  [ -s "$f" ] || die "missing $f"
done
[ -f "$rpt/5_route_drc.rpt" ] || die "missing $rpt/5_route_drc.rpt"

# routing DRC: one 'violation type:' line per marker; an empty report is a clean route
drc=$(grep -c '^[[:space:]]*violation type:' "$rpt/5_route_drc.rpt" || true)

# timing, antennas and leakage of the routed design
cat >"$run/figures.tcl" <<EOF
read_db $res/6_final.odb
define_corners slow fast typ
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typ  $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_sdc $res/6_final.sdc
read_spef $res/6_final.spef
report_parasitic_annotation
report_checks -path_delay max -corner slow -sort_by_slack -format full_clock_expanded > $run/setup_slow.rpt
report_checks -path_delay min -corner fast -sort_by_slack -format full_clock_expanded > $run/hold_fast.rpt
report_power -corner typ -digits 6 > $run/power_typ.rpt
puts "FIG setup [sta::worst_slack -max -corner slow]"
puts "FIG hold [sta::worst_slack -min -corner fast]"
puts "FIG antenna [check_antennas]"
EOF
openroad -no_init -threads 1 -exit "$run/figures.tcl" >"$run/figures.log" 2>&1 \
  || { tail -n 20 "$run/figures.log" >&2; die "figures script failed (log $run/figures.log)"; }

fig() { awk -v k="$1" '$1 == "FIG" && $2 == k { print $3 }' "$run/figures.log"; }
setup=$(fig setup)
hold=$(fig hold)
ant=$(fig antenna)
# the Total row of report_power: internal, switching, leakage, total in W
leak_w=$(awk '$1 == "Total" && NF >= 5 { print $4; exit }' "$run/power_typ.rpt")

num='^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
for v in "setup:$setup" "hold:$hold" "antenna:$ant" "drc:$drc" "leakage:$leak_w"; do
  [[ ${v#*:} =~ $num ]] || die "unparsed ${v%%:*} figure '${v#*:}'"
done
# an unconstrained design reports a slack of about 1e30
awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' || die "no constrained path"

awk -v s="$setup" -v h="$hold" -v d="$drc" -v a="$ant" -v l="$leak_w" 'BEGIN {
  printf "setup_slack_ns = %.4f\n", s
  printf "hold_slack_ns  = %.4f\n", h
  printf "violations     = %d\n", d + a
  printf "leakage_nw     = %.4g\n", l * 1e9
}'
