#!/bin/sh
# Bench decimator_tb: compiles rtl/decimator.sv, model/ppg_channel_model.sv and
# tb/decimator_tb.sv with Icarus (iverilog -g2012), runs it, and passes on its
# `failures = N`. Exits non-zero, printing no figure, when a file or a tool is missing,
# the compile or the run fails, or the run ends without its figure.
# MODEL may name another model file (default: the channel's model).
set -u
MODEL=${MODEL:-model/ppg_channel_model.sv}
WORK=${SIGNOFF_DIR:-build/decimator/tb}
mkdir -p "$WORK" || exit 1
for f in rtl/decimator.sv tb/decimator_tb.sv "$MODEL"; do
    [ -f "$f" ] || { echo "decimator_tb: missing $f" >&2; exit 1; }
done
command -v iverilog >/dev/null && command -v vvp >/dev/null ||
    { echo "decimator_tb: iverilog or vvp not found" >&2; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -o "$WORK/decimator_tb.vvp" -s decimator_tb \
    rtl/decimator.sv "$MODEL" tb/decimator_tb.sv > "$WORK/compile.log" 2>&1
rc=$?
cat "$WORK/compile.log" >&2
[ $rc -eq 0 ] || { echo "decimator_tb: compile failed ($rc)" >&2; exit 1; }
vvp -n "$WORK/decimator_tb.vvp" > "$WORK/run.log" 2>&1
rc=$?
grep -v '^failures = ' "$WORK/run.log"
[ $rc -eq 0 ] || { echo "decimator_tb: run failed ($rc)" >&2; exit 1; }
n=$(grep -c '^failures = [0-9][0-9]*$' "$WORK/run.log")
[ "$n" = 1 ] || { echo "decimator_tb: no single 'failures = N' line in the run" >&2; exit 1; }
grep '^failures = ' "$WORK/run.log"
