# Calibration logic

LOGIC_RTL := rtl/cal_sar.sv rtl/cal_sar_cosim.sv
COSIM_DIR := build/cosim

.PHONY: cosim logic

cosim: $(COSIM_DIR)/cal_sar_cosim.so

# Build the d_cosim library
# vlnggen names the library after its first .v argument and exits 0 on a failed build,
# so the wrapper is copied under that name and the library is checked for afterwards.
$(COSIM_DIR)/cal_sar_cosim.so: $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/cal_sar_cosim.sv $(COSIM_DIR)/cal_sar_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_sar_cosim $(CURDIR)/rtl/cal_sar.sv cal_sar_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "d_cosim library was not built" >&2; exit 1; }

# Run the logic bench
logic:
	bash benches/logic/run.sh
