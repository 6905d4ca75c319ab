# Caurex build and test targets

BUILD_RTL   := build/rtl
ENCODER_SRC := rtl/encoder_cosim.v rtl/encoder.sv
CONFIGS     := $(wildcard signoff/*.toml)
BENCHES     := threshold decision preamp kickback converter power
SIM         := signoff sim signoff/caurex.toml

.PHONY: all cosim lint test pytest signoff pending sizing clean $(BENCHES) switch

all: cosim

# ENCODER FOR D_COSIM
cosim: $(BUILD_RTL)/encoder_cosim.so

# vlnggen names its library after the first .v argument and writes into the
# working folder, and ngspice exits 0 even when the script fails, so the old
# library is removed first and the new one tested for after.
$(BUILD_RTL)/encoder_cosim.so: $(ENCODER_SRC)
	mkdir -p $(BUILD_RTL)
	rm -f $@
	cd $(BUILD_RTL) && ngspice vlnggen $(abspath $(ENCODER_SRC))
	test -f $@

lint:
	verilator --lint-only -Wall rtl/encoder.sv
	verilator --lint-only -Wall --top-module encoder_cosim $(ENCODER_SRC)
	yosys -q -p "read_slang rtl/encoder.sv; synth -top encoder"

# TESTS
test: cosim pytest signoff pending

pytest:
	python3 -m pytest -q tests

# signoff uses every core this process may run on, one for each ngspice run
signoff: cosim
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ONE BENCH AT TYPICAL
converter: cosim
	$(SIM) converter --corner typical --samples 0

threshold decision preamp kickback power:
	$(SIM) $@ --corner typical --samples 0 --at speed=1

# switch resistance over the input range, typical and slow; gates no row
switch:
	$(SIM) switch --corner typical
	$(SIM) switch --corner slow

# SIZING TABLES
sizing:
	$(MAKE) -C design

clean:
	rm -rf build
