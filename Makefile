# Caurex build and test targets

BUILD_RTL   := build/rtl
ENCODER_SRC := rtl/encoder_cosim.v rtl/encoder.sv
CONFIGS     := $(wildcard signoff/*.toml)
BENCHES     := threshold decision preamp kickback converter power devvolt
SIM         := signoff sim signoff/caurex.toml
BUDGET      := signoff sim design/budget.toml --schematic
KLAYOUT     := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SLICE_GDS   := build/gds/slice.gds

.PHONY: all cosim lint layout layout-plot rules test pytest signoff pending sizing clean \
	$(BENCHES) linearity yield agreement encoder flow switch budget crossings converter40 datasheet

all: cosim layout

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

# SLICE LAYOUT
# KLayout leaves with status 0 even when the script raised, so the GDS is removed first and tested for after
layout:
	rm -f $(SLICE_GDS)
	$(KLAYOUT) -r layout/slice.py
	test -f $(SLICE_GDS)

layout-plot: layout
	$(KLAYOUT) -r layout/plot.py

rules: layout
	python3 layout/rules.py $(SLICE_GDS)

# TESTS
test: cosim pytest rules signoff pending

pytest:
	python3 -m pytest -q tests

# signoff uses every core this process may run on, one for each ngspice run
signoff: cosim layout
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

# device voltages at the corner of the row, both speeds and both end taps
devvolt:
	$(SIM) $@ --corner fast --samples 0 --at speed=0,1 --at tapindex=1,15

# MODEL AND LOGIC BENCHES
# linearity and agreement at typical, yield at the slow corner of its row, both speeds where the row has them
linearity:
	$(SIM) linearity --corner typical --at speed=0,1

yield:
	$(SIM) yield --corner slow --at speed=0,1

agreement: cosim
	$(SIM) agreement --corner typical

encoder flow:
	$(SIM) $@

# switch resistance over the input range, typical and slow; gates no row
switch:
	$(SIM) switch --corner typical
	$(SIM) switch --corner slow

# DESIGN RUNS
# error-budget terms at the three corners, speed 1, and the memory term at taps 1, 8 and 15 at both
# speeds; results go into doc/design_notes.md
budget:
	for corner in typical slow fast; do \
		$(BUDGET) latchoffset --corner $$corner --samples 30 --out build/budget/latch || exit 1; \
		$(BUDGET) slicewave --corner $$corner --samples 0 --at speed=1 --out build/budget/wave || exit 1; \
		$(BUDGET) memory --corner $$corner --samples 0 --at speed=0,1 --at tapindex=1,8,15 --out build/budget/memory || exit 1; \
	done
	$(BUDGET) slicewave --corner typical --samples 30 --at speed=1 --out build/budget/wave

# each block's shortest bench at the crossings that no locked corner combines
crossings:
	for corner in slow_hivdd slow_hot fast_lowvdd_cold slow_passives_fast fast_passives_slow; do \
		for bench in preamp decision threshold kickback; do \
			$(BUDGET) $$bench --corner $$corner --samples 0 --at speed=1 --out build/crossings/$$bench || exit 1; \
		done; \
	done

# review case 12: the converter at 40 MS/s with a near-Nyquist input at every corner, about 50 min a corner
converter40: cosim
	for corner in typical slow fast; do \
		$(SIM) converter --corner $$corner --samples 0 --at speed=0 --at fclk_mhz=40 --out build/converter40/$$corner || exit 1; \
	done

# DATASHEET PLOTS
# from the last whole run of signoff/caurex.toml (make signoff) and one overdrive sweep;
# doc/plots/sources.txt names the run folder of each plot
SIGNOFF_RUN := build/signoff/caurex
datasheet:
	signoff sim design/budget.toml overdrive --corner typical --samples 0 --at speed=1 \
		--at overdrive=0.0003,0.001,0.003,0.01,0.03 --out build/datasheet/overdrive
	python3 doc/plots.py --converter $(SIGNOFF_RUN)/spec/converter/typical_fclk_mhz_160_speed_1 \
		--linearity $(SIGNOFF_RUN) --threshold $(SIGNOFF_RUN) --overdrive build/datasheet/overdrive --out doc/plots

# SIZING TABLES
sizing:
	$(MAKE) -C design

clean:
	rm -rf build
