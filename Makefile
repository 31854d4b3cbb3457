# PPG photodiode channel on IHP SG13G2: build, design-time runs and the sign-off.
# Tools (installed on the machine, checked by `make tools`): ngspice, signoff, python3, iverilog, verilator, yosys,
# openroad and sta (the decimator), and the kit's Python with KLayout (the layout).
# `make setup` installs the Python packages: requirements.txt into python3, gdstk into the kit's Python.
# Every simulation runs ngspice on one thread.

PYTHON ?= python3
# the kit's Python: it has KLayout's module, which the layout scripts need besides gdstk
PYTHON_EXE ?= /opt/eda/bin/python3
PIP_FLAGS := -q --disable-pip-version-check --root-user-action=ignore
CONFIGS := $(wildcard signoff/*.toml)
CORNERS := typical slow fast
# the drawn blocks' GDS (mk/layout.mk): every configuration that simulates an extracted block reads them
DRAWN := build/gds/coa.gds build/gds/dac.gds build/gds/comparator.gds

.PHONY: all setup tools kit-gdstk gmid sizing test pytest signoff demo plots clean

all: gmid

# the README's set-up command: everything a user needs besides the tools
setup: tools kit-gdstk
	$(PYTHON) -m pip install $(PIP_FLAGS) -r requirements.txt

# gdstk in the kit's Python, installed if missing (the layout's GDS waits for it)
kit-gdstk:
	@$(PYTHON_EXE) -c 'import gdstk' 2>/dev/null || $(PYTHON_EXE) -m pip install $(PIP_FLAGS) gdstk

tools:
	@for t in ngspice signoff $(PYTHON) iverilog verilator yosys openroad sta; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || \
	  { echo "PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || \
	  { echo "the kit's Python $(PYTHON_EXE) has no KLayout module (set PYTHON_EXE)" >&2; exit 1; }

# gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at the three corners (build/gmid/)
gmid: build/gmid/typical/sg13_hv_nmos.csv build/gmid/slow/sg13_hv_nmos.csv build/gmid/fast/sg13_hv_nmos.csv

build/gmid/%/sg13_hv_nmos.csv: sizing/gmid.sp sizing/gmid_tables.py
	$(PYTHON) sizing/gmid_tables.py --corner $*

# every block's sizing script, printing the sizes it derives
sizing: gmid
	@for s in sizing/[a-z]*.py; do case $$s in *gmid_tables.py) continue;; esac; \
	  echo "== $$s"; $(PYTHON) $$s || exit 1; done

# the README's test command: the Python tests, then signoff on every configuration
test: pytest signoff

pytest: gmid
	$(PYTHON) -m pytest -q tests

# signoff simulates the drawn COA, DAC and comparator: their GDS are built first. The
# configurations run side by side (the blocks' short runs fill the cores that the channel's
# last whole-modulator transients leave idle), each into its own log, printed in turn.
signoff: $(DRAWN)
	@mkdir -p build/signoff-logs; rc=0; \
	for c in $(CONFIGS); do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); ( signoff run $$c > build/signoff-logs/$$n.log 2>&1; \
	  echo $$? > build/signoff-logs/$$n.rc ) & done; wait; \
	for c in $(CONFIGS); do case $$c in *.limits.toml) continue;; esac; \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-logs/$$n.log; \
	  test "$$(cat build/signoff-logs/$$n.rc)" = 0 || rc=1; done; exit $$rc

# the main job: the whole modulator at 4 uA, typical corner, with a plot; it simulates the
# extracted blocks (signoff/ppg_adc.toml gives each drawn block its layout), so the GDS comes first
demo: $(DRAWN)
	signoff sim signoff/ppg_adc.toml modulator --corner typical --at iin=4u
	$(PYTHON) measure/plot_modulator.py build/signoff/ppg_adc.sim.modulator/spec/modulator/typical_iin_4u build/plots/modulator_4u.png

# the README's plot (committed; generated here from the demo run, which needs the GDS)
plots: demo
	mkdir -p doc/plots
	cp build/plots/modulator_4u.png doc/plots/modulator_4u.png

clean:
	rm -rf build

# the rules of the model, the decimator and the layout, one file each
-include mk/*.mk
