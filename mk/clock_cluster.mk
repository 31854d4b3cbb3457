# The clock cluster of review R-15 (design-time): the comparator, both level shifters and the
# supplies alone, dev/comparator.toml's clock_cluster bench. Included by the Makefile.
#
#   make clock-cluster   the deck at the three corners, 3 and 5 ns clock edges, triangles of
#                        +-5, 10 and 20 mV (18 runs, about 1 to 10 minutes each); a run that
#                        stops is voided and shows in the log
#   make newton-trace    the deck at fast, 5 ns, 10 mV rerun with reltol 1e-3 under
#                        dev/newton_trap/osditrap.c: where ngspice stopped and the first
#                        instances whose Newton iterate left the rails

CLOCK_JOBS ?= 2
.PHONY: clock-cluster newton-trace

clock-cluster:
	mkdir -p build/clock_cluster
	signoff sim dev/comparator.toml clock_cluster -j $(CLOCK_JOBS) --corner typical,slow,fast \
	  --at tedge=3n,5n --at amp=5m,10m,20m --out build/clock_cluster/sim \
	  | tee build/clock_cluster/sim.log

newton-trace:
	sh dev/newton_trap/trace.sh fast 5n 10m
