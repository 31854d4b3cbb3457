# Whole-modulator transient sweeps on transistors (the drawn blocks extracted), dev/sweeps.toml: clock edge
# time, photodiode capacitance, start-up time. Included by the Makefile (-include mk/*.mk).
# Each sweep is one `signoff sim` with its own --out folder, SWEEP_JOBS simulations at once
# (default 2, one ngspice thread each; about 6 minutes a run with six at once, start-up runs
# about twice that).
#
#   make edge-sweep      tedge = 1, 3, 5 ns at 4 uA, three corners; and at 6 uA, fast
#   make cpd-sweep       Cpd = 10, 20, 30, 50 pF at 2, 4, 6 uA, typical; 50 pF at 4 uA, slow and fast
#   make startup-times   0.1, 4, 7.9 uA at typical; 0.1 and 7.9 uA at slow and fast (150 us runs)
#   make sweeps-doc      doc/sweeps.md from the three tables (measure/sweeps.py)
#   make edge-doc        doc/sweeps.md with a new edge table, the other sections kept from the
#                        file where their runs are not in build/sweeps (labelled as kept)
#   make sweeps          all of the above
#   make overload        benches/overload.sp (dev/channel.toml, schematic): 4, 0.1, 7.9, 12 uA
#                        (over full scale), 4 uA again, then the clock stopped; typical, slow,
#                        fast (138 us runs, about 6 minutes each: 16.5 min one at a time);
#                        build/sweeps/overload.md (measure/overload.py table)
# A sweep whose runs are missing or unread fails (measure/sweeps.py exits non-zero); a run
# that stopped (e.g. 'timestep too small') is a result and is tabled as stopped.

SWEEPS := build/sweeps
SWEEP_JOBS ?= 2
SWEEP_SIM = signoff sim dev/sweeps.toml -j $(SWEEP_JOBS)
# the commit and any uncommitted change in analog/ when a sweep starts (the cells it ran)
STAMP = { echo "commit $$(git log -1 --format=%h)"; echo "started $$(date -Is)"; \
	  git status --short analog/ | sed 's/^/analog /'; } > $(SWEEPS)/$(1).stamp

.PHONY: edge-sweep cpd-sweep startup-times sweeps-doc edge-doc sweeps edge-runs cpd-runs startup-runs \
        overload overload-runs

# signoff sim's exit status is not the result here: measure/sweeps.py reads every run
edge-runs: $(DRAWN)
	mkdir -p $(SWEEPS)
	$(call STAMP,edge_4u)
	-$(SWEEP_SIM) modulator_edge --corner typical,slow,fast --at iin=4u --at tedge=1n,3n,5n \
	  --out $(SWEEPS)/edge_4u > $(SWEEPS)/edge_4u.log 2>&1
	$(call STAMP,edge_6u)
	-$(SWEEP_SIM) modulator_edge --corner fast --at iin=6u --at tedge=1n,3n,5n \
	  --out $(SWEEPS)/edge_6u > $(SWEEPS)/edge_6u.log 2>&1

cpd-runs: $(DRAWN)
	mkdir -p $(SWEEPS)
	$(call STAMP,cpd_typical)
	-$(SWEEP_SIM) modulator_cpd --corner typical --at iin=2u,4u,6u --at cpd=10p,20p,30p,50p \
	  --out $(SWEEPS)/cpd_typical > $(SWEEPS)/cpd_typical.log 2>&1
	$(call STAMP,cpd_corners)
	-$(SWEEP_SIM) modulator_cpd --corner slow,fast --at iin=4u --at cpd=50p \
	  --out $(SWEEPS)/cpd_corners > $(SWEEPS)/cpd_corners.log 2>&1

startup-runs: $(DRAWN)
	mkdir -p $(SWEEPS)
	$(call STAMP,startup_typical)
	-$(SWEEP_SIM) startup_sweep --corner typical --at iin=0.1u,4u,7.9u \
	  --out $(SWEEPS)/startup_typical > $(SWEEPS)/startup_typical.log 2>&1
	$(call STAMP,startup_corners)
	-$(SWEEP_SIM) startup_sweep --corner slow,fast --at iin=0.1u,7.9u \
	  --out $(SWEEPS)/startup_corners > $(SWEEPS)/startup_corners.log 2>&1

edge-sweep: edge-runs
	$(PYTHON) -m measure.sweeps table edge --out $(SWEEPS)/edge.md

cpd-sweep: cpd-runs
	$(PYTHON) -m measure.sweeps table cpd --out $(SWEEPS)/cpd.md

startup-times: startup-runs
	$(PYTHON) -m measure.sweeps table startup --out $(SWEEPS)/startup.md

sweeps-doc:
	$(PYTHON) -m measure.sweeps doc --out doc/sweeps.md

edge-doc: edge-sweep
	$(PYTHON) -m measure.sweeps doc --keep --out doc/sweeps.md

sweeps: edge-sweep cpd-sweep startup-times
	$(MAKE) sweeps-doc

# the design-time overload bench of dev/channel.toml: the schematic (no layout there), so no GDS
overload-runs:
	mkdir -p $(SWEEPS)
	$(call STAMP,overload)
	-signoff sim dev/channel.toml -j $(SWEEP_JOBS) overload --corner typical,slow,fast \
	  --out $(SWEEPS)/overload > $(SWEEPS)/overload.log 2>&1

overload: overload-runs
	$(PYTHON) -m measure.overload table $(SWEEPS)/overload --out $(SWEEPS)/overload.md
