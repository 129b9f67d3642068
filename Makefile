LOGIC_DIR := build/logic
COSIM_DIR := build/cosim

.PHONY: logic cosim

# The figures are read back from the log, so a bench that dies before its summary fails too
logic:
	SIGNOFF_DIR=$(LOGIC_DIR) sh benches/logic.sh
	@awk '/^failures = [0-9]+$$/ { failures = $$3; seen++ } \
	     /^reset_unknown = [0-9]+$$/ { unknown = $$3; seen++ } \
	     END { if (seen != 2) { print "logic: summary lines missing"; exit 1 } \
	           if (failures != 0 || unknown != 0) exit 1 }' $(LOGIC_DIR)/bench.log

cosim: $(COSIM_DIR)/devtick_trim.vvp

$(COSIM_DIR)/devtick_trim.vvp: rtl/devtick_trim.sv
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -s devtick_trim -o $@ rtl/devtick_trim.sv

.PHONY: sizing

# Device tables and plots for doc/sizing.md, from ngspice sweeps at every corner (two at a time)
sizing:
	python3 devtick/sizing.py

.PHONY: test sweep

# every pytest, which includes the Icarus logic bench and the d_cosim deck
test:
	python3 -m pytest -q tests

# the 32-code sweep, split over the free cores, a line per code as it finishes, then the table and
# build/sweep.png (make sweep CORNER=slow, or CORNER=typ,slow,fast, and JOBS=4 for four ngspice runs)
CORNER ?= typ
JOBS ?=

sweep: build/layout/cero_ring.gds
	python3 -m devtick.sweep_job --corner $(CORNER) $(if $(JOBS),--jobs $(JOBS))

# the drawn ring, which the sweep simulates extracted
build/layout/cero_ring.gds: layout/cero_ring.py
	python3 layout/cero_ring.py $@

.PHONY: layout layout-plot

# the drawn ring core; the GDS stays in build/
layout:
	python3 layout/cero_ring.py build/layout/cero_ring.gds

# the picture of the drawn core in doc/plots, through KLayout's Python module
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/cero_ring.gds doc/plots/cero_ring_layout.png

.PHONY: records crossings

# outside CI: the sweep bench at codes 0, 4, 13, 21 and 31, typical and fast, with the run doubled
# and with the step limit halved (design note on the settled clock and time step)
records:
	python3 -m devtick.records

# outside CI: the shortest bench of each block at the crossings of the specification's ranges,
# written to doc/crossings.md
crossings:
	python3 -m devtick.crossings

.PHONY: flow

# the stock OpenROAD flow of devtick_trim on sky130hd, clean, into build/flow/ (two threads), then its figures
flow:
	flow/run.sh
	python3 -m devtick.flow_report

.PHONY: long

# outside CI: the project's own row that takes too long for it (the transistor-level trim at every
# corner), signed off by signoff, whose verdict and table go to doc/records/long.md whether they
# pass or fail
long: layout cosim
	@mkdir -p build doc/records
	-signoff run signoff/long/devtick_long.toml 2>&1 | tee build/long.signoff.log
	{ echo "# Long runs"; echo; \
	  echo "Written by make long from signoff run signoff/long/devtick_long.toml, on commit $$(git rev-parse --short HEAD)."; \
	  echo; cat build/signoff/devtick_long/spec/table.md; echo; \
	  echo "Verdict: $$(tail -n 1 build/long.signoff.log)"; } > doc/records/long.md

.PHONY: model-drift

# outside CI: the model bench at typical over the supply range and at slow and fast over temperature,
# and the trimmed frequency's move when the model trimmed at 27 C runs at the ends (about 15 minutes on 8 cores)
model-drift:
	python3 -m devtick.model_drift
