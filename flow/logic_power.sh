#!/bin/sh
# Logic power of the decimator at typical on a given bitstream:
#   flow/logic_power.sh BITS_FILE      (one 0 or 1 a line, one line per 195.3125 ns clock)
# 1. Yosys synthesises rtl/decimator.sv to sg13g2_stdcell at typ_1p20V_25C;
# 2. Icarus runs the gate netlist (the kit's cell models) beside the RTL over the stream
#    (tb/decimator_power_tb.sv), writing a VCD of the gates; the two must agree;
# 3. OpenSTA reads the VCD and reports power at typ_1p20V_25C, 5.12 MHz clock.
# Prints `logic_mw = X`. The netlist is the synthesised one: no clock tree and no wire
# capacitance, so the figure holds the cells' internal, pin-switching and leakage power.
# Exits non-zero, printing no figure, on a missing or garbled input, a missing tool or
# file, a failed step, a gate/RTL mismatch, or a report it can't read.
set -u
die() { echo "logic_power: $*" >&2; exit 1; }
[ $# -eq 1 ] || die "usage: flow/logic_power.sh BITS_FILE"
BITS=$1
[ -f "$BITS" ] || die "no bitstream file $BITS"
WORK=${SIGNOFF_DIR:-build/decimator/power}/logic_power
mkdir -p "$WORK" || die "can't make $WORK"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT unset"
SC=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB=$SC/lib/sg13g2_stdcell_typ_1p20V_25C.lib
for f in "$LIB" "$SC/verilog/sg13g2_stdcell.v" "$SC/verilog/sg13g2_udp.v" \
         rtl/decimator.sv tb/decimator_power_tb.sv; do
    [ -f "$f" ] || die "missing $f"
done
for t in yosys iverilog vvp sta awk; do command -v $t >/dev/null || die "$t not found"; done

# the stream: only lines of a single 0 or 1 (a CR is allowed), at least 2 words (256 clocks) long
nbits=$(awk '{ sub(/\r$/, "") } /^[01]$/ { n++; next } { bad = NR; exit } 
             END { if (bad) { print "bad " bad } else print n + 0 }' "$BITS")
case $nbits in
    bad*) die "line ${nbits#bad } of $BITS is not a single 0 or 1" ;;
esac
[ "$nbits" -ge 256 ] || die "$BITS holds $nbits bits; at least 256 (2 words) are needed"
[ "$nbits" -le 1048576 ] || die "$BITS holds $nbits bits; at most 2^20"
tr -d '\r' < "$BITS" > "$WORK/bits.txt"

# 1. synthesis at typical
cat > "$WORK/synth.ys" <<YS
read_liberty -lib $LIB
read_slang rtl/decimator.sv --top decimator
hierarchy -check -top decimator
synth -top decimator -flatten
dfflibmap -liberty $LIB -dont_use sg13g2_dfrbp_2
abc -liberty $LIB -dont_use sg13g2_dfrbp_2
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -mapped
tee -o $WORK/synth_stat.txt stat -liberty $LIB
rename decimator decimator_gates
write_verilog -noattr -noexpr $WORK/decimator_gates.v
YS
yosys -q -l "$WORK/synth.log" "$WORK/synth.ys" > /dev/null 2>&1 || { tail -20 "$WORK/synth.log" >&2; die "synthesis failed"; }
cells=$(awk '$NF == "cells" { n = $1 } END { print n }' "$WORK/synth_stat.txt")
[ -n "$cells" ] || die "no cell count in the synthesis statistics"

# 2. gate-level run with the VCD
iverilog -g2012 -Wno-timescale -o "$WORK/power_tb.vvp" -s decimator_power_tb \
    "$SC/verilog/sg13g2_udp.v" "$SC/verilog/sg13g2_stdcell.v" "$WORK/decimator_gates.v" \
    rtl/decimator.sv tb/decimator_power_tb.sv > "$WORK/compile.log" 2>&1 ||
    { cat "$WORK/compile.log" >&2; die "Icarus compile failed"; }
vvp -n "$WORK/power_tb.vvp" +bits="$WORK/bits.txt" +nbits="$nbits" +vcd="$WORK/decimator.vcd" \
    > "$WORK/sim.log" 2>&1 || { tail -20 "$WORK/sim.log" >&2; die "gate-level run failed"; }
mism=$(sed -n 's/^mismatches = \([0-9][0-9]*\)$/\1/p' "$WORK/sim.log")
clks=$(sed -n 's/^clocks = \([0-9][0-9]*\)$/\1/p' "$WORK/sim.log")
[ -n "$mism" ] && [ "$clks" = "$nbits" ] || { cat "$WORK/sim.log" >&2; die "gate-level run incomplete"; }
[ "$mism" = 0 ] || { head -20 "$WORK/sim.log" >&2; die "gate netlist differs from the RTL ($mism clocks)"; }
[ -s "$WORK/decimator.vcd" ] || die "no VCD written"

# 3. power by OpenSTA from the VCD's activity
cat > "$WORK/power.tcl" <<TCL
read_liberty $LIB
read_verilog $WORK/decimator_gates.v
link_design decimator_gates
create_clock -name clkl -period 195.3125 [get_ports clk]
set_input_transition 1.0 [all_inputs]
read_vcd -scope decimator_power_tb/gates $WORK/decimator.vcd
report_activity_annotation
report_power -digits 6
TCL
sta -no_splash -exit "$WORK/power.tcl" > "$WORK/power.log" 2>&1 || { cat "$WORK/power.log" >&2; die "OpenSTA failed"; }
total_w=$(awk '$1 == "Total" && NF >= 5 && $5 ~ /^[0-9.eE+-]+$/ { print $5; exit }' "$WORK/power.log")
[ -n "$total_w" ] || { cat "$WORK/power.log" >&2; die "no Total line in the power report"; }
grep -q 'annotated' "$WORK/power.log" || die "no activity annotation in the power report"
rm -f "$WORK/decimator.vcd"     # tens of MB; its activity is in the report above
echo "synthesised cells: $cells; stream: $nbits bits; gates and RTL agree on every clock"
sed -n '/^Group/,/^Total/p' "$WORK/power.log"
awk -v w="$total_w" 'BEGIN { printf "logic_mw = %.5f\n", w * 1e3 }'
