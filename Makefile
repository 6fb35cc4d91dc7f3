COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/opal_cal_cosim.so
COSIM_RTL := rtl/opal_cal_cosim.sv rtl/opal_cal.sv

LAYOUT_GDS := build/gds/opal_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all cosim layout layout-png test signoff cal-tt cal-step cal-mismatch clean

all: cosim layout

cosim: $(COSIM_SO)

# vlnggen names its output after the first argument ending in .v, so the wrapper
# is linked in under that name. Verilator reads it as SystemVerilog all the same.
$(COSIM_SO): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/opal_cal_cosim.sv $(COSIM_DIR)/opal_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module opal_cal_cosim opal_cal_cosim.v ../../rtl/opal_cal.sv > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }

# LAYOUT
layout: $(LAYOUT_GDS)

# Magic reads its commands from stdin once the script stops, so a script error ends at EOF
# and leaves no GDS behind.
$(LAYOUT_GDS): layout/opal_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/opal_core.tcl < /dev/null > build/gds/opal_core.log 2>&1
	test -f $@ || { tail -n 30 build/gds/opal_core.log; exit 1; }

# The picture is committed, so it is remade by hand after a layout change.
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/opal_core_layout.py $(LAYOUT_GDS) doc/opal_core_layout.png

# TESTS AND SIGN-OFF
test: cosim
	python3 -m pytest -q -p no:cacheprovider tests

signoff: cosim
	signoff run signoff/opal.toml

cal-tt: cosim
	signoff sim signoff/opal.toml cal --corner tt

# The whole-circuit run at a 4 ps step, against the 8 ps of sign-off, for the integration warp of the notch.
cal-step: cosim
	signoff sim signoff/opal.toml cal_step4 --corner tt

# Thirty fixed-seed mismatch samples of the whole-circuit calibration at tt with the -30 dBm tone,
# which CI has no time for.
cal-mismatch: cosim
	signoff sim signoff/opal.toml cal_weak --corner tt --samples 30

clean:
	rm -rf $(COSIM_DIR) build/gds
