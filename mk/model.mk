# The real-number model (model/): its tests and the records too long for CI.
# Included by the Makefile (-include mk/*.mk). Every simulation runs on one thread.
#
#   make model-test      measure/sndr.py and noise-fit tests, the model compiled in Icarus and
#                        linted by Verilator, its noise generator against known answers (about 2 min)
#   make model-figures   model_sndr at typical, slow and fast (signoff sim, one after another):
#                        each run's block figures and sndr_db; the worst corner picked
#   make model-records   at the worst corner: SNDR vs level (-60 to 0 dBFS), a 2^18-bit
#                        spectrum at -6 dBFS, a -6 dBFS tone at 7 kHz; results in
#                        model/records.md (copied from build/model/records/)
#   make model-plots     doc/plots/model_sndr_vs_level.png and doc/plots/model_spectrum.png
#                        (generator: model/records.py plots, matplotlib Agg)
# A record that fails is written as failed into its file, and make stops non-zero.

MODEL_REC := build/model/records
MODEL_SRC := model/ppg_channel_model.sv model/tb_ppg_tone.sv model/run_model.py model/blocks.py \
             measure/sndr.py benches/model_sndr.py benches/model_sndr.noise.sp benches/model_sndr.clip.sp \
             benches/comparator_char.sp

.PHONY: model-test model-figures model-records model-plots

model-test:
	$(PYTHON) -m pytest -q tests/test_sndr.py tests/test_noise_fit.py
	mkdir -p build/model/lint
	iverilog -g2012 -o build/model/lint/model.vvp model/ppg_channel_model.sv
	# BLKSEQ: the model's state is updated in order inside its clock process, on purpose
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM -Wno-BLKSEQ model/ppg_channel_model.sv
	$(PYTHON) -m model.check_noise

# one model_sndr run a corner; figures.json is written by the bench in its run folder. Its
# block benches simulate the extracted blocks (signoff/ppg_adc.toml), so the GDS comes first.
$(MODEL_REC)/figures_%.json: $(MODEL_SRC) $(DRAWN)
	mkdir -p $(MODEL_REC)
	# signoff sim exits non-zero on a missed row too; the bench writes figures.json only
	# when its simulations and measurement ran (the folder is emptied first)
	-signoff sim signoff/ppg_adc.toml model_sndr --corner $* --out $(MODEL_REC)/sim_$* \
	  > $(MODEL_REC)/model_sndr_$*.log 2>&1
	@test -f $(MODEL_REC)/sim_$*/spec/model_sndr/$*/figures.json || \
	  { tail -5 $(MODEL_REC)/model_sndr_$*.log; echo "model_sndr at $* gave no figures" >&2; exit 1; }
	cp $(MODEL_REC)/sim_$*/spec/model_sndr/$*/figures.json $@

$(MODEL_REC)/worst.json: $(MODEL_REC)/figures_typical.json $(MODEL_REC)/figures_slow.json $(MODEL_REC)/figures_fast.json
	$(PYTHON) -m model.records worst $^ --out $@ | tee $(MODEL_REC)/worst.txt

model-figures: $(MODEL_REC)/worst.json

$(MODEL_REC)/sweep.csv: $(MODEL_REC)/worst.json
	$(PYTHON) -m model.records sweep $< --out $@

$(MODEL_REC)/spectrum.csv: $(MODEL_REC)/worst.json
	$(PYTHON) -m model.records spectrum $< --nbits 262144 --out $@

$(MODEL_REC)/tone_7k.txt: $(MODEL_REC)/worst.json
	$(PYTHON) -m model.records tone $< --ftone 7000 --out $@

model-records: $(MODEL_REC)/sweep.csv $(MODEL_REC)/spectrum.csv $(MODEL_REC)/tone_7k.txt
	{ echo "# Model records (make model-records)"; echo; \
	  echo "Real-number model (model/ppg_channel_model.sv, Verilator), block figures of each corner's"; \
	  echo "model_sndr run on the cells as signoff/ppg_adc.toml simulates them, noise seed 1."; \
	  echo "Written by make; rerun to renew."; echo; \
	  echo '```'; for c in typical slow fast; do grep -h "^Not a sign-off" $(MODEL_REC)/model_sndr_$$c.log | \
	  sed "s/; runs in.*//; s/^/$$c: /"; done; cat $(MODEL_REC)/worst.txt; echo; \
	  cat $(MODEL_REC)/sweep.csv; echo; head -1 $(MODEL_REC)/spectrum.csv; echo; \
	  cat $(MODEL_REC)/tone_7k.txt; echo '```'; } > model/records.md

# generator: model/records.py plots (matplotlib, Agg backend)
model-plots: $(MODEL_REC)/sweep.csv $(MODEL_REC)/spectrum.csv
	$(PYTHON) -m model.records plots $^ --outdir doc/plots
