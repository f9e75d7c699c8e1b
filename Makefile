# Relaxation DAC macro

PYTHON ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl convert test pytest signoff crossings clean gds picture datasheet

all: rtl convert

rtl: build/rtl/redac_logic.vvp

build/rtl/redac_logic.vvp: rtl/redac_logic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# run the whole macro at typical and print the codes that it converted
convert: rtl gds
	signoff sim signoff/redac.toml convert --corner typical
	@grep -h "^word =\|^fol:\|^vout:\|^pair\|^code_error_lsb\|^decision_errors" build/signoff/redac.sim.convert/spec/convert/typical/command.log

# draw the core from the kit's PCells, and picture it for the documents
gds: build/layout/redac_core.gds

build/layout/redac_core.gds: layout/redac_core.py cells/redac_core.sp cells/redac_driver.sp cells/redac_rc.sp cells/redac_comparator.sp
	$(LAYOUT_PYTHON) layout/redac_core.py

picture: doc/redac_core_layout.png

doc/redac_core_layout.png: build/layout/redac_core.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py

# draw the datasheet's curves from the run folders that `make signoff` leaves
datasheet: picture
	$(PYTHON) -m redac.plots

pytest:
	$(PYTHON) -m pytest tests -q

# sign off every configuration at once, so the drawn core's runs fill the cores that the whole macro leaves
signoff: rtl gds
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	signoff run signoff/$*.toml

# run each block's shortest bench at the crossings of the ranges, outside CI
crossings: rtl gds
	$(PYTHON) -m redac.crossings

test: pytest signoff

clean:
	rm -rf build
