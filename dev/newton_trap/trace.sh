#!/bin/sh
# The Newton trace of review R-15 (design-time; make newton-trace). Runs the clock-cluster
# deck (benches/clock_cluster.sp, dev/comparator.toml) through signoff sim to get its deck
# and start-up file, then runs that deck under the osditrap preload twice: at reltol 1e-3
# (the tolerance that stopped) and at the bench's own 1e-4. For each it prints whether the
# run stopped, and how many model evaluations were handed a Newton iterate beyond +-5 V
# (the watch starts after the operating point, whose own iterates roam); for a stop, the
# first such instances from the last accepted time point on.
# Arguments: corner, edge time, triangle amplitude. Exits non-zero if a step fails.
set -eu
corner=${1:-fast}; tedge=${2:-5n}; amp=${3:-10m}
out=build/newton_trap/${corner}_${tedge}_${amp}
mkdir -p "$out"
cc -O1 -Wall -shared -fPIC -o build/newton_trap/osditrap.so dev/newton_trap/osditrap.c -ldl
lib=$(pwd)/build/newton_trap/osditrap.so
signoff sim dev/comparator.toml clock_cluster --corner "$corner" --at "tedge=$tedge" \
    --at "amp=$amp" --out "$out/sim" > "$out/sim.log" 2>&1 || true
run=$(dirname "$(find "$out/sim" -name run.sp | head -1)")
[ -f "$run/run.sp" ] || { echo "newton-trace: signoff sim left no run.sp" >&2; exit 1; }
init=$(cd "$(dirname "$(find "$out/sim" -name .spiceinit | head -1)")" && pwd)
grep -q 'reltol=1e-4' "$run/run.sp" || { echo "newton-trace: the deck has no reltol=1e-4" >&2; exit 1; }
for tol in 1e-3 1e-4; do
    dir=$out/reltol_$tol
    rm -rf "$dir"; cp -r "$run" "$dir"
    sed -i "s/reltol=1e-4/reltol=$tol/" "$dir/run.sp"
    ( cd "$dir" && SPICE_USERINIT_DIR=$init PDK=ihp-sg13g2 LD_PRELOAD=$lib TRAP_T0=1e-12 \
        TRAP_VLIM=5 TRAP_MAX=1000000 TRAP_OUT=trap.log ngspice -b run.sp > run.log 2>&1 ) || true
    [ -f "$dir/trap.log" ] || { echo "newton-trace: the preload wrote no log" >&2; exit 1; }
    grep -q '^wrapped PSP103VA' "$dir/trap.log" || { echo "newton-trace: PSP was not wrapped" >&2; exit 1; }
    n=$(grep -c '^BAD' "$dir/trap.log" || true)
    stop=$(sed -n 's/.*Timestep too small; time = \([0-9.e+-]*\),.*/\1/p' "$dir/run.log" | head -1)
    if [ -n "$stop" ]; then
        echo "reltol $tol: stopped at $stop s (timestep too small); evaluations beyond +-5 V: $n"
        echo "  first instances beyond +-5 V from the last accepted point on ($dir/trap.log):"
        awk -v t="$stop" '/^BAD/{x=$2; sub("t=","",x); if (x + 0 >= t + 0) print "  " $0}' \
            "$dir/trap.log" | head -8 | cut -c1-200
    elif grep -q '^done = 1' "$dir/run.log"; then
        echo "reltol $tol: ran through; evaluations beyond +-5 V: $n"
    else
        echo "newton-trace: reltol $tol ended without a result ($dir/run.log)" >&2; exit 1
    fi
done
