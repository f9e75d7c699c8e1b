# Relaxation DAC macro

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl convert test pytest signoff clean

all: rtl convert

rtl: build/rtl/redac_logic.vvp

build/rtl/redac_logic.vvp: rtl/redac_logic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# run the whole macro at typical and print the codes that it converted
convert: rtl
	signoff sim signoff/redac.toml convert --corner typical
	@grep -h "^word =\|^fol:\|^vout:\|^pair\|^code_error_lsb\|^decision_errors" build/signoff/redac.sim.convert/spec/convert/typical/command.log

pytest:
	$(PYTHON) -m pytest tests -q

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
