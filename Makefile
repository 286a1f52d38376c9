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

.PHONY: all netlists rtl test signoff calibration clean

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

clean:
	rm -rf build
