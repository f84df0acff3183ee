# ------------------------------------------------------------------------------
# Makefile  build, tests and benches of the tdc macro
# ------------------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
RTL     := $(wildcard rtl/*.sv)

.PHONY: all build layout test convert transfer signoff neartap arming crossings clean

all: build

# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------

build: build/logic/tdc_logic.vvp build/logic/tdc_logic_cells.spice layout

build/logic/tdc_logic.vvp: $(RTL)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s tdc_logic_cosim -o $@ $(RTL)

build/logic/tdc_logic_cells.spice: $(RTL) synth/tdc_logic.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c synth/tdc_logic.tcl

# ------------------------------------------------------------------------------
# amplifier core layout
# ------------------------------------------------------------------------------

layout: build/layout/ta_core.gds build/layout/ta_core.sp

build/layout/ta_core.gds: layout/ta_core.py
	mkdir -p build/layout
	$(KLAYOUT) layout/ta_core.py $@

# The schematic for lvs is circuit/ta_core.sp without its wire estimate, an
# ideal capacitor that the converter's benches need while they simulate the
# schematic core and that lvs refuses.
build/layout/ta_core.sp: circuit/ta_core.sp
	mkdir -p build/layout
	grep -v -e '^cw ' -e 'wire estimate, 20 um of met2' $< > $@

# ------------------------------------------------------------------------------
# tests and benches
# ------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

# the main job: the whole converter at typical over a few intervals
convert: build
	$(PYTHON) -m tdc.convert

# the whole transfer bench at typical, as signoff runs it
transfer: build
	$(PYTHON) -m tdc.transfer

signoff: build
	$(SIGNOFF) run signoff/tdc.toml

# stop stepped by 0.1 ps over +-2 ps around one coarse tap
neartap: build
	$(PYTHON) -m tdc.neartap

# stop stepped by 0.1 ps over +-3 ps around the arming point, at tt and ss_cold
arming: build
	$(PYTHON) -m tdc.arming

clean:
	rm -rf build

# each block's shortest bench once at the crossings of supply, temperature and passives
crossings: build
	$(PYTHON) -m tdc.crossings
