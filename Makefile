# aureate-ladder
CONFIG := signoff/aureate_ladder.toml
PYTHON ?= python3
# the Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
FILTER_BENCHES := irr f0 ripple im3 noise idd func
BLOCK_BENCHES := gm_cell cell_cap well_sweep trim_span reg_loop ldo_dropout ldo_clamp ldo_margin tune_loop tune_margin tune_start clamp q_start vq_range

.PHONY: setup results blocks test signoff plots plot-setup model-records readme crossings drift area layout layout-plot bit-wiring bit-wiring-check

# One bench at the typical corner, its first line shown. The output is captured
# rather than piped, so a failed bench keeps its exit status and stops make.
sim_first_line = out=$$(signoff sim $(CONFIG) $$bench --corner tt) || { status=$$?; \
	  printf '%s\n' "$$out"; echo "$$bench: signoff sim exited with $$status" >&2; exit $$status; }; \
	  printf '%s\n' "$$out" | sed -n 1p

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir "numpy>=2.0" pytest
	@command -v ngspice >/dev/null || { apt-get update -qq && apt-get install -y -qq ngspice; }
	@command -v signoff >/dev/null || { echo "signoff is not installed on this machine" >&2; exit 1; }

# the filter's benches at the typical corner, as a results table
results: setup layout
	@for bench in $(FILTER_BENCHES); do \
	  $(sim_first_line); \
	done

blocks: setup layout
	@for bench in $(BLOCK_BENCHES); do \
	  $(sim_first_line); \
	done

test: setup
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# the drawn pole pair, from its script
layout: build/gds/pole_pair.gds

build/gds/pole_pair.gds: layout/pole_pair.py layout/pdk.py layout/trim_array.py layout/cross_cells.py
	$(KLAYOUT_PYTHON) layout/pole_pair.py $@

# the bit nets' drawn wiring that trim_span adds to the schematic array,
# regenerated from the extraction; bit-wiring-check fails when the committed
# benches/bit_wiring.inc no longer matches the drawn array
bit-wiring: layout
	signoff extract signoff/pole_pair.toml pole_pair
	$(PYTHON) layout/bit_wiring.py build/extracted/pole_pair.spice benches/bit_wiring.inc

bit-wiring-check: layout
	signoff extract signoff/pole_pair.toml pole_pair
	$(PYTHON) layout/bit_wiring.py build/extracted/pole_pair.spice build/bit_wiring.inc
	diff benches/bit_wiring.inc build/bit_wiring.inc

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/gds/pole_pair.gds doc/pole_pair_layout.png

signoff: setup layout
	signoff run signoff/pole_pair.toml
	signoff run $(CONFIG)

# the datasheet's curves, from fresh runs (make -j6 plots runs them side by side)
PLOT_RUNS := plot-f0-tt plot-f0-ss_cold plot-f0-ff_hot plot-func plot-im3 plot-noise

plots: setup layout plot-setup $(PLOT_RUNS)
	$(PYTHON) doc/plots.py build/plots

plot-setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib

plot-f0-%: setup layout
	signoff sim $(CONFIG) f0 --corner $* --samples 0 --out build/plots/f0_$*

plot-func: setup layout
	signoff sim $(CONFIG) func --corner tt --out build/plots/func

plot-im3: setup layout
	signoff sim $(CONFIG) im3 --corner ff_hot --samples 0 --out build/plots/im3

plot-noise: setup layout
	signoff sim $(CONFIG) noise --corner tt --at temp=125 --out build/plots/noise

# the model far past CI: 1,000 draws a corner and IM3 against tone level, recorded in doc/model_records.md
model-records: setup layout plot-setup
	$(PYTHON) doc/model_records.py build/records/model

# the README's results table, from the last sign-off run
readme:
	$(PYTHON) doc/results.py build/signoff/aureate_ladder/spec/values.csv build/signoff/pole_pair/spec/values.csv

# the blocks' shortest benches at the crossings of the specification's ranges, recorded in doc/crossings.md
crossings: setup layout
	$(PYTHON) doc/crossings.py

# f0 with the trim code set at 27 C and held at -40, 27 and 125 C, recorded in doc/drift.md
drift: setup layout plot-setup
	$(PYTHON) doc/drift.py

# area by block, from the drawn pole pair and the netlists, recorded in doc/area.md
area: layout
	$(KLAYOUT_PYTHON) doc/area.py
