# Caurex build targets.

BUILD_RTL   := build/rtl
ENCODER_SRC := rtl/encoder_cosim.v rtl/encoder.sv

.PHONY: cosim lint clean

# Shared library of the encoder for ngspice's d_cosim model.
cosim: $(BUILD_RTL)/encoder_cosim.so

# vlnggen (ngspice's Verilator script) writes encoder_cosim.so and
# encoder_cosim_obj_dir/ into its working directory, named after the first
# .v argument, so it runs inside build/rtl. ngspice exits 0 even when the
# script stops on an error, so the old library is removed first and the new
# one is tested for after.
$(BUILD_RTL)/encoder_cosim.so: $(ENCODER_SRC)
	mkdir -p $(BUILD_RTL)
	rm -f $@
	cd $(BUILD_RTL) && ngspice vlnggen $(abspath $(ENCODER_SRC))
	test -f $@

lint:
	verilator --lint-only -Wall rtl/encoder.sv
	verilator --lint-only -Wall --top-module encoder_cosim $(ENCODER_SRC)
	yosys -q -p "read_slang rtl/encoder.sv; synth -top encoder"

clean:
	rm -rf $(BUILD_RTL)
