#!/bin/sh
# Bench decimator_flow: the kit's stock ORFS flow (platform ihp-sg13g2) on
# rtl/decimator.sv with flow/config.mk, from synthesis to the routed 6_final.odb, then
# sign-off timing of that database by OpenROAD (flow/signoff_timing.tcl), one corner
# loaded at a time (slow_1p08V_125C, fast_1p32V_m40C), with the extracted 6_final.spef
# and flow/decimator.sdc (5% derate). flow/flow_figures.py then prints
#   setup_slack_ns    the worse of the slow and fast corners (recovery included)
#   hold_slack_ns     the worse of the slow and fast corners (removal included)
#   route_violations  the detailed router's last violation count
# Works in build/decimator_flow (emptied first). Exits non-zero, printing no figure,
# when a tool or a file is missing, a step fails, or a report can't be read.
set -u
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=build/decimator_flow
PLAT=$FLOW_HOME/platforms/ihp-sg13g2
die() { echo "decimator_flow: $*" >&2; exit 1; }

for t in make openroad yosys python3; do command -v $t >/dev/null || die "$t not found"; done
[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS Makefile under $FLOW_HOME"
for f in rtl/decimator.sv flow/config.mk flow/decimator.sdc flow/post_cts.tcl \
         flow/make_tracks.tcl flow/fastroute.tcl flow/signoff_timing.tcl flow/flow_figures.py; do
    [ -f "$f" ] || die "missing $f"
done
rm -rf "$WORK" && mkdir -p "$WORK" || die "can't make $WORK"

t0=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$WORK" \
    FLOW_VARIANT=base NUM_CORES=2 finish > "$WORK/flow.log" 2>&1 ||
    { tail -30 "$WORK/flow.log" >&2; die "ORFS flow failed (log: $WORK/flow.log)"; }
t1=$(date +%s)

RES=$WORK/results/ihp-sg13g2/decimator/base
LOGS=$WORK/logs/ihp-sg13g2/decimator/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$LOGS/5_2_route.log"; do
    [ -s "$f" ] || die "the flow left no $f"
done

for corner in slow fast; do
    case $corner in
        slow) lib=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    [ -f "$lib" ] || die "missing $lib"
    ODB=$RES/6_final.odb SPEF=$RES/6_final.spef LIB=$lib SDC=flow/decimator.sdc \
        openroad -no_init -no_splash -exit flow/signoff_timing.tcl \
        > "$WORK/timing_$corner.log" 2>&1 ||
        { cat "$WORK/timing_$corner.log" >&2; die "timing at $corner failed"; }
done
# the worst of the two corners, and the router's last count (flow/flow_figures.py)
out=$(python3 flow/flow_figures.py --route "$LOGS/5_2_route.log" \
      --timing slow="$WORK/timing_slow.log" --timing fast="$WORK/timing_fast.log") ||
    die "figures not read"
echo "flow run time: $((t1 - t0)) s (ORFS, 2 threads)"
echo "$out"
