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

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# pytest exits 5 when it collects nothing, which must fail here as well
test: netlists rtl
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Main job: calibration at the typical corner
# ------------------------------------------------------------------------------

calibration: netlists rtl
	signoff sim signoff/impetus_lo.toml calibration --corner tt \
	  --out build/signoff/calibration_tt
	$(PYTHON) benches/plot_calibration.py build/signoff/calibration_tt \
	  build/calibration_tt.png

clean:
	rm -rf build
