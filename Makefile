COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/opal_cal_cosim.so
COSIM_RTL := rtl/opal_cal_cosim.sv rtl/opal_cal.sv

.PHONY: cosim clean

cosim: $(COSIM_SO)

# vlnggen names its output after the first argument ending in .v, so the wrapper
# is linked in under that name. Verilator reads it as SystemVerilog all the same.
$(COSIM_SO): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/opal_cal_cosim.sv $(COSIM_DIR)/opal_cal_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -Wall --top-module opal_cal_cosim opal_cal_cosim.v ../../rtl/opal_cal.sv > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	test -f $@ || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }

clean:
	rm -rf $(COSIM_DIR)
