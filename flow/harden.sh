#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
root=$PWD
design=${1:-sel_register}
case $design in
  sel_register) config=flow/config.mk; work=$root/build/flow ;;
  sel_register8) config=flow/config8.mk; work=$root/build/flow8 ;;
  *) echo "harden.sh: no flow configuration of $design" >&2; exit 2 ;;
esac
results=$work/results/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# one flow of a design at a time in a checkout, since each run starts by clearing the last
mkdir -p "$root/build"
exec 9>"$root/build/$design.flow.lock"
flock 9

# the stock flow as installed, with its work kept under build/flow or build/flow8
# and started afresh, because it does not track changes of config.mk
rm -rf "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/$config" WORK_HOME="$work" NUM_CORES=2 finish drc

# the stock flow's `make lvs` fails as installed, so it is not run
# and the hardened block goes without LVS

# the flow reports the worse of its two corners, so each is timed alone
for corner in slow fast; do
  case $corner in
    slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  DESIGN=$design CORNER_NAME=$corner CORNER_LIB=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
    SDC=$root/flow/sel_register.sdc \
    sta -no_init -no_splash -exit "$root/flow/corner_slack.tcl" >"$reports/corner_$corner.rpt"
done
