# ============================================================================
# Makefile  -  Build, demonstration and sign-off of Spidra
# ============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/spidra.toml
VVP     := build/rtl/spidra_cosim.vvp

.PHONY: all rtl demo logic-test measure-test model-test test signoff crossings mismatch-12bit clean

all: rtl layout

# ---------------------------------------------------------------------------
# Co-simulated control logic
# ---------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): rtl/spidra_ctrl.sv benches/spidra_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Conversion demonstration, typical corner
# ---------------------------------------------------------------------------
demo: rtl layout
	bash benches/demo.sh

# ---------------------------------------------------------------------------
# Layout of the DAC core, and the kit's rules measured on it
# ---------------------------------------------------------------------------
.PHONY: layout picture kit-rules route-capacitance

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= python3

layout: build/layout/dac_core.gds

build/layout/dac_core.gds: layout/dac_core.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/dac_core.py

# The picture in doc/ is committed, so it is renewed by hand after a layout change.
picture: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/plot_dac_core.py

# Capacitance per um of test lines, the basis of the estimated route loads
route-capacitance:
	$(PYTHON_EXE) layout/route_capacitance.py

kit-rules: layout
	bash tests/kit_rules/run.sh
	$(PYTHON_EXE) layout/kit_rules.py build/layout/dac_core.gds

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# The logic bench and reset test, as the sign-off runs them
logic-test:
	$(SIGNOFF) sim $(CONFIG) logic --corner typ --out build/logic

model-test:
	$(PYTHON_EXE) -m unittest tests/model/test_model.py

measure-test:
	bash tests/endpoints/run.sh
	bash tests/sine_fit/run.sh

# The drawn core is signed off alone first, then the converter that holds it.
signoff: rtl layout
	$(SIGNOFF) run signoff/dac_core.toml
	$(SIGNOFF) run $(CONFIG)

# The open items are printed first, so that the sign-off verdict is the last line.
test: model-test measure-test kit-rules
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) --no-print-directory signoff

# ---------------------------------------------------------------------------
# Block benches at the corner crossings, outside CI
# ---------------------------------------------------------------------------
CROSSINGS := ss_cold_high,ff_hot_low,tt_passives_wcs,tt_passives_bcs,ss_cap_bcs,ff_cap_wcs
CROSS_BENCHES := th cmp_noise cmp_decide cmp_hyst dac dac12

# The sim exits non-zero when a row is missed or a run fails; the table lists
# both, and the script stops on any line of the output that it cannot read.
crossings: rtl layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) \
	    --samples 0 -j 6 --out build/crossings > build/crossings.txt || true
	$(PYTHON_EXE) benches/crossings_table.py build/crossings.txt \
	    '$(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0' \
	    > build/crossings.md
	mv build/crossings.md doc/crossings.md

# ---------------------------------------------------------------------------
# 12-bit carries with mismatch, outside CI
# ---------------------------------------------------------------------------
# dac12 at slow with 30 fixed-seed samples, as carry_dnl_mismatch runs dac. No
# row limits the samples, so the sim's exit status is written after its output.
mismatch-12bit: layout
	$(SIGNOFF) sim $(CONFIG) dac12 --corner slow --samples 30 --out build/mismatch12 \
	    > build/mismatch12.txt; echo "signoff sim exit status $$?" >> build/mismatch12.txt

# ---------------------------------------------------------------------------
# Datasheet curves, outside CI
# ---------------------------------------------------------------------------
.PHONY: power plots

# Power of each block in 10-bit conversion at the typical corner
power: rtl layout
	$(SIGNOFF) sim benches/datasheet.toml adc_power --corner typ --samples 0 --out build/datasheet

# The curves read the last sign-off run and the power run, and are committed,
# so they are renewed by hand after either changes.
plots:
	python3 model/plot_datasheet.py build/signoff/spidra/spec build/datasheet/spec doc

clean:
	rm -rf build
