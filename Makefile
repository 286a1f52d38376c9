# ------------------------------------------------------------------------------
# Makefile  Netlists, RTL and checks for impetus-lo
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS := vco_core tail_bias cap_bank varactor tune_hold \
         lo_buffer div_cml cml2cmos div_tspc

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl logic-test test signoff calibration clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so an empty or missing netlist stops the build
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------------------

RTL := rtl/lo_cal.sv

rtl: build/rtl/lo_cal.vvp build/logic/lo_cal_cells.spice

build/rtl/lo_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/logic/lo_cal_cells.v: $(RTL) flow/synth.ys
	@mkdir -p build/logic
	yosys -q -c flow/synth.ys

build/logic/lo_cal_cells.spice: build/logic/lo_cal_cells.v flow/lo_cal_spice.py
	$(PYTHON) flow/lo_cal_spice.py $< $@

logic-test: build/rtl/lo_cal.vvp
	tests/logic/run.sh

clean:
	rm -rf build
