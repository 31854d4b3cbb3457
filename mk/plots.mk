# Design-time runs at the range's crossings (dev/crossings.toml, doc/crossings.md) and the
# datasheet plots in doc/plots/. Included by the Makefile (-include mk/*.mk). Gates nothing.
#
#   make crossings            each block's shortest bench, the model's SNDR and the modulator at
#                             4 uA at the five crossings, then build/crossings/table.md
#                             (measure/crossings.py), the table in doc/crossings.md; two runs at a
#                             time (-j 2, one ngspice thread each); with CROSS_SIM="signoff sim
#                             dev/crossings.toml -j 6" on an idle 8-core machine about 35 min
#   make crossings-table      the table alone, from the runs in build/crossings/
#   make coa-gain-phase-plot  doc/plots/coa_gain_phase.png: COA1 gain and phase, extracted COA,
#                             slow and typical (benches/coa_ac_plot.sp, measure/plots.py)
#   make input-noise-plot     doc/plots/input_noise.png: input-referred noise density, 100 Hz to
#                             20 kHz, typical, slow, fast (benches/noise_plot.sp, measure/plots.py)
#   make datasheet-plots      both plots
# A stopped run is a result and is tabled as stopped (signoff sim's exit status is not the
# result there); a plot whose data is missing or garbled fails (measure/plots.py exits non-zero).
# dev/crossings.toml simulates the extracted blocks: the runs wait for their GDS ($(DRAWN)).

CROSS := build/crossings
CROSS_SIM := signoff sim dev/crossings.toml -j 2
CROSS_CORNERS := slow,fast_hot_low,slow_hot,ss_rc_bcs,ff_rc_wcs
CROSS_BENCHES := coa_ac coa_loop coa_loop_load noise comparator_char level_shifter_char bias_startup psr dac_char \
  model_sndr
PLOTS := build/plots
# the commit, the date and whether analog/ or benches/ differ from it, when a run starts
RUNSTAMP = { echo "$$(date -u +%F), commit $$(git log -1 --format=%h)$$(git status --short analog/ benches/ | grep -q . && echo ' with uncommitted edits')"; } > $(1)

.PHONY: crossings crossings-runs crossings-table coa-gain-phase-plot input-noise-plot datasheet-plots

crossings-runs: $(DRAWN)
	mkdir -p $(CROSS)
	$(call RUNSTAMP,$(CROSS)/stamp)
	for b in $(CROSS_BENCHES); do \
	  $(CROSS_SIM) $$b --corner $(CROSS_CORNERS) --out $(CROSS)/$$b > $(CROSS)/$$b.log 2>&1; done; true
	# coa_op reads device operating points (@m...), which need the schematic's device names
	-$(CROSS_SIM) coa_op --schematic --corner $(CROSS_CORNERS) --out $(CROSS)/coa_op > $(CROSS)/coa_op.log 2>&1
	-$(CROSS_SIM) modulator --at iin=4u --corner $(CROSS_CORNERS) --out $(CROSS)/modulator > $(CROSS)/modulator.log 2>&1

crossings-table:
	python3 -m measure.crossings $(CROSS) --out $(CROSS)/table.md

crossings: crossings-runs
	$(MAKE) crossings-table

# generator: measure/plots.py (coa-ac), from benches/coa_ac_plot.sp at slow and typical
coa-gain-phase-plot: $(DRAWN)
	mkdir -p $(PLOTS)
	$(call RUNSTAMP,$(PLOTS)/coa_ac_plot.stamp)
	-$(CROSS_SIM) coa_ac_plot --corner slow,typical --out $(PLOTS)/coa_ac_plot > $(PLOTS)/coa_ac_plot.log 2>&1
	python3 measure/plots.py coa-ac doc/plots/coa_gain_phase.png \
	  --run "run $(PLOTS)/coa_ac_plot (signoff sim dev/crossings.toml coa_ac_plot), $$(cat $(PLOTS)/coa_ac_plot.stamp)" \
	  "slow (ss 3.135 V 0 C)=$(PLOTS)/coa_ac_plot/spec/coa_ac_plot/slow" \
	  "typical (tt 3.3 V 27 C)=$(PLOTS)/coa_ac_plot/spec/coa_ac_plot/typical"

# generator: measure/plots.py (noise), from benches/noise_plot.sp at typical, slow and fast
input-noise-plot: $(DRAWN)
	mkdir -p $(PLOTS)
	$(call RUNSTAMP,$(PLOTS)/noise_plot.stamp)
	-$(CROSS_SIM) noise_plot --corner typical,slow,fast --out $(PLOTS)/noise_plot > $(PLOTS)/noise_plot.log 2>&1
	python3 measure/plots.py noise doc/plots/input_noise.png \
	  --run "run $(PLOTS)/noise_plot (signoff sim dev/crossings.toml noise_plot), $$(cat $(PLOTS)/noise_plot.stamp)" \
	  "typical (tt 3.3 V 27 C)=$(PLOTS)/noise_plot/spec/noise_plot/typical" \
	  "slow (ss 3.135 V 0 C)=$(PLOTS)/noise_plot/spec/noise_plot/slow" \
	  "fast (ff 3.465 V 70 C)=$(PLOTS)/noise_plot/spec/noise_plot/fast"

datasheet-plots: coa-gain-phase-plot input-noise-plot
