COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/opal_cal_cosim.so
COSIM_RTL := rtl/opal_cal_cosim.sv rtl/opal_cal.sv

LAYOUT_GDS := build/gds/opal_core.gds
LAYOUT_LEF := build/gds/opal_core.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
PACKAGES_STAMP := build/requirements.stamp

.PHONY: help all packages cosim layout pex layout-png test signoff cal-tt cal-step cal-phase cal-mismatch cal-mismatch-lowrc \
	plots plot-gain plot-corners plot-calibration plot-compression flow model-tones model-sweep \
	model-spectrum clean
.DEFAULT_GOAL := help

# Every target with a line of help carries it after a double hash.
help: ## list the targets
	@awk -F ':[^#]*## ' '/^[a-z][a-z-]*:[^#]*## / { printf "  %-18s %s\n", $$1, $$2 }' $(MAKEFILE_LIST)

all: cosim layout pex ## build the co-simulation library, the core's GDS and its merged extraction

# PYTHON PACKAGES
packages: $(PACKAGES_STAMP) ## install requirements.txt into python3, again after each change to it

$(PACKAGES_STAMP): requirements.txt
	python3 -m pip install --quiet -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# CO-SIMULATION
cosim: $(COSIM_SO) ## build the FSM's co-simulation library with Verilator

# vlnggen names its output after the first argument ending in .v, so the wrapper
# is linked in under that name. Verilator reads it as SystemVerilog all the same.
$(COSIM_SO): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/opal_cal_cosim.sv $(COSIM_DIR)/opal_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module opal_cal_cosim opal_cal_cosim.v ../../rtl/opal_cal.sv > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }

# LAYOUT
layout: $(LAYOUT_GDS) $(LAYOUT_LEF) ## draw opal_core with Magic into build/gds/opal_core.gds and its LEF

# Magic reads its commands from stdin once the script stops, so a script error ends at EOF
# and leaves no GDS or LEF behind. The one run writes both.
$(LAYOUT_GDS) $(LAYOUT_LEF) &: layout/opal_core.tcl
	mkdir -p $(dir $(LAYOUT_GDS))
	rm -f $(LAYOUT_GDS) $(LAYOUT_LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/opal_core.tcl < /dev/null > build/gds/opal_core.log 2>&1
	test -f $(LAYOUT_GDS) && test -f $(LAYOUT_LEF) || { tail -n 30 build/gds/opal_core.log; exit 1; }

# The picture is committed, so it is remade by hand after a layout change.
layout-png: $(LAYOUT_GDS) ## redraw doc/opal_core_layout.png from that GDS
	$(PYTHON_EXE) doc/opal_core_layout.py $(LAYOUT_GDS) doc/opal_core_layout.png

# EXTRACTION FOR SIMULATION
# Magic extracts one device a finger. The whole-circuit runs simulate the same netlist with each
# device's parallel fingers merged, which signoff matches against the schematic before any run.
PEX_NETLIST := build/pex/opal_core.spice

pex: $(PEX_NETLIST) ## extract the drawn core and merge its parallel fingers into build/pex/opal_core.spice

$(PEX_NETLIST): $(LAYOUT_GDS) spice/opal_core.spice opal/extraction.py
	signoff extract signoff/opal_core.toml opal_core
	python3 -m opal.extraction build/extracted/opal_core.spice $@

# TESTS AND SIGN-OFF
test: packages cosim ## run the pytest cases of the measurement code, the plots and the logic
	python3 -m pytest -q -p no:cacheprovider tests

signoff: packages cosim pex ## run the whole sign-off of signoff/opal.toml
	signoff run signoff/opal.toml

cal-tt: packages cosim pex ## calibrate the whole circuit at tt, the FSM co-simulated
	signoff sim signoff/opal.toml cal --corner tt

# The whole-circuit run at a 4 ps step, against the 8 ps of sign-off, for the integration warp of the notch.
cal-step: packages cosim pex ## the calibration at tt at a 4 ps step
	signoff sim signoff/opal.toml cal_step4 --corner tt

# The calibration with en a quarter clock later, between a falling and a rising edge.
cal-phase: packages cosim pex ## the calibration at tt with en at another phase of the clock
	signoff sim signoff/opal.toml cal_phase --corner tt

# Thirty fixed-seed mismatch samples of the whole-circuit calibration at tt with the -30 dBm tone,
# which CI has no time for.
cal-mismatch: packages cosim pex ## thirty mismatch samples of the calibration with the -30 dBm tone
	signoff sim signoff/opal.toml cal_weak --corner tt --samples 30

# Ten samples of the same at the fifth corner, the slowest detector and the weakest tone difference.
cal-mismatch-lowrc: packages cosim pex ## ten mismatch samples of the -30 dBm calibration at ss_lowrc_hot
	signoff sim signoff/opal.toml cal_weak --corner ss_lowrc_hot --samples 10

# PLOTS
# The pictures are committed. Each generator runs its bench through signoff sim into its own folder
# under build/plots, and the plots are made one after another to keep to two simulations at once.
.NOTPARALLEL: plots

plots: layout-png plot-gain plot-corners plot-calibration plot-compression ## every plot under doc/plots and the layout picture

plot-gain: packages pex ## gain against frequency for every code at tt (lna)
	PYTHONPATH=. python3 doc/plots/gain_by_code.py doc/plots/gain_by_code.png

plot-corners: packages pex ## gain, rejection and noise figure at the trimmed code by corner (lna)
	PYTHONPATH=. python3 doc/plots/corners.py doc/plots/corners.png

plot-calibration: packages cosim pex ## code, OUTN amplitude and done during calibration at tt (cal, 9 min)
	PYTHONPATH=. python3 doc/plots/calibration.py doc/plots/calibration.png

plot-compression: packages pex ## the model's compression at 2.4 GHz by corner (model)
	PYTHONPATH=. python3 doc/plots/compression.py doc/plots/compression.png

# LOGIC FLOW
flow: ## run opal_cal through the OpenROAD flow into build/flow, and print its violations and slack
	python3 benches/flow.py build/flow

# RECORDS ON THE MODEL
# The model stands in for the LNA's transistors, and the detector, comparator and FSM run as in cal.
model-tones: packages cosim pex ## calibration around the model at tt, tone from -40 to -5 dBm (about 25 min)
	signoff sim signoff/opal.toml cal_model_tones --corner tt --samples 0

model-sweep: packages pex ## the model's gain from -40 to 0 dBm at 2.4 GHz at tt
	signoff sim signoff/opal.toml cal_model_sweep --corner tt --samples 0

model-spectrum: packages pex ## 1 us of output with a -15 dBm blocker at 2.0 GHz at tt (about 4 min)
	signoff sim signoff/opal.toml cal_model_spectrum --corner tt --samples 0

clean: ## remove the co-simulation library, the GDS, the extractions and the plots' runs
	rm -rf $(COSIM_DIR) build/gds build/pex build/extracted build/plots build/flow
