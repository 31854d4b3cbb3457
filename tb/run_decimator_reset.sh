#!/bin/sh
# Bench decimator_reset: compiles rtl/decimator.sv and tb/decimator_reset.sv with Icarus
# (iverilog -g2012), runs it, and passes on its two figures, `unknowns = N` (unknown
# output bits in and after reset) and `phase_mismatches = N` (releases, at 24 phases of
# the clock, whose words are not those of the decimator's header at most one clock
# apart). Exits non-zero, printing no figure, when a file or a tool is missing, the
# compile or the run fails, or the run ends without both figures, once each.
set -u
WORK=${SIGNOFF_DIR:-build/decimator/reset}
mkdir -p "$WORK" || exit 1
for f in rtl/decimator.sv tb/decimator_reset.sv; do
    [ -f "$f" ] || { echo "decimator_reset: missing $f" >&2; exit 1; }
done
command -v iverilog >/dev/null && command -v vvp >/dev/null ||
    { echo "decimator_reset: iverilog or vvp not found" >&2; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -o "$WORK/decimator_reset.vvp" -s decimator_reset \
    rtl/decimator.sv tb/decimator_reset.sv > "$WORK/compile.log" 2>&1
rc=$?
cat "$WORK/compile.log" >&2
[ $rc -eq 0 ] || { echo "decimator_reset: compile failed ($rc)" >&2; exit 1; }
vvp -n "$WORK/decimator_reset.vvp" > "$WORK/run.log" 2>&1
rc=$?
grep -v -e '^unknowns = ' -e '^phase_mismatches = ' "$WORK/run.log"
[ $rc -eq 0 ] || { echo "decimator_reset: run failed ($rc)" >&2; exit 1; }
for key in unknowns phase_mismatches; do
    n=$(grep -c "^$key = [0-9][0-9]*\$" "$WORK/run.log")
    [ "$n" = 1 ] || { echo "decimator_reset: no single '$key = N' line in the run" >&2; exit 1; }
done
grep -e '^unknowns = ' -e '^phase_mismatches = ' "$WORK/run.log"
