# SAR controller for ngspice's d_cosim (Icarus, simulation="ivlng")

IVERILOG  ?= iverilog
BUILD_DIR ?= ../build/rtl

SOURCES = bagel_sar.sv bagel_sar_cosim.sv

all: $(BUILD_DIR)/bagel_sar_cosim.vvp

# The shim takes the first root module as the top, so name it explicitly.
$(BUILD_DIR)/bagel_sar_cosim.vvp: $(SOURCES) | $(BUILD_DIR)
	$(IVERILOG) -g2012 -Wall -s bagel_sar_cosim -o $@ $(SOURCES)

$(BUILD_DIR):
	mkdir -p $@

clean:
	rm -f $(BUILD_DIR)/bagel_sar_cosim.vvp

.PHONY: all clean
