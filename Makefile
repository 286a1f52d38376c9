# ------------------------------------------------------------------------------
# Makefile  Netlists, RTL and checks for impetus-lo
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS := vco_core tail_bias tail_filter cap_bank varactor tune_hold \
         lo_buffer div_cml cml2cmos div_tspc

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout logic-test flow test signoff calibration crossings \
        after-done plots tables clean python-packages

all: netlists rtl

# ------------------------------------------------------------------------------
# Python packages of the benches, model, tests and plots
# ------------------------------------------------------------------------------

PIP_PACKAGES := numpy matplotlib pytest

python-packages: build/python-packages.stamp

build/python-packages.stamp:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)
	@mkdir -p build && touch $@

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
# Layout
# ------------------------------------------------------------------------------

# One Magic Tcl script a drawn cell writes build/layout/CELL.gds, and
# layout/extract.py writes its extracted netlist build/pex/CELL.spice.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/pex/%.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "no layout $@"; exit 1; }

# layout/CELL.extra.spice, where it exists, holds devices Magic can't extract
build/pex/%.spice: build/layout/%.gds build/netlist/%.spice layout/extract.py
	@mkdir -p build/pex
	$(PYTHON) layout/extract.py $* \
	  $(if $(wildcard layout/$*.extra.spice),--extra layout/$*.extra.spice)

# ------------------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------------------

RTL := rtl/lo_cal.sv

# lo_cal instantiates the kit's clock gate. The kit's models are read as
# libraries, so that only the cells in use are elaborated. Icarus says sorry
# to every ifnone path of the other cells, which is left out of the log.
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
KIT_MODELS  := -l $(KIT_VERILOG)/sg13g2_udp.v -l $(KIT_VERILOG)/sg13g2_stdcell.v
KIT_SORRY   := sorry: ifnone with an edge-sensitive path is not supported

rtl: build/rtl/lo_cal.vvp build/logic/lo_cal_cells.spice

build/rtl/lo_cal.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $< $(KIT_MODELS) 2> $@.err; status=$$?; \
	  grep -vF '$(KIT_SORRY)' $@.err >&2; rm -f $@.err; exit $$status

build/logic/lo_cal_cells.v: $(RTL) flow/synth.ys
	@mkdir -p build/logic
	yosys -q -c flow/synth.ys

build/logic/lo_cal_cells.spice: build/logic/lo_cal_cells.v flow/lo_cal_spice.py
	$(PYTHON) flow/lo_cal_spice.py $< $@

logic-test: build/rtl/lo_cal.vvp
	tests/logic/run.sh

# Stock OpenROAD flow of lo_cal, timed at the slow and fast Liberty corners
flow:
	flow/run_flow.sh build/flow

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# pytest exits 5 when it collects nothing, which must fail here as well.
# The drawn cells' configurations run beside the macro's, whose calibration
# transient leaves most cores idle for its last half hour. Each log is printed
# whole once its run ends, and any run that fails fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: python-packages netlists rtl layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & \
	  eval "pid_$$name=$$!"; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  eval "wait \$$pid_$$name" || status=1; \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Main job: calibration at the typical corner
# ------------------------------------------------------------------------------

calibration: python-packages netlists rtl layout
	signoff sim signoff/impetus_lo.toml calibration --corner tt \
	  --out build/signoff/calibration_tt
	$(PYTHON) python/plot_calibration.py build/signoff/calibration_tt \
	  build/calibration_tt.png

# lo_cal as kit cells after done, outside CI
after-done: netlists rtl layout
	signoff sim -j 1 signoff/impetus_lo.toml after_done --corner tt \
	  --out build/signoff/after_done_tt

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ------------------------------------------------------------------------------

CROSS_CORNERS := ss_hot_low ff_hot_low ff_cold_high ss_bcs ff_wcs tt_wcs tt_bcs
CROSS_BENCHES := vco bias_loops bias_timing tuning varactor_cv hold buffer \
                 prescaler chain gate_noise
CROSS_JOBS    ?= 4

crossings: netlists rtl layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSS_JOBS) -L 1 sh -c 'signoff sim -j 1 crossings/impetus_lo_crossings.toml $$0 \
	    --corner $$1 --samples 0 --out build/crossings/$$0@$$1 > build/crossings/$$0@$$1.log 2>&1; true'
	$(PYTHON) python/crossings_table.py build/crossings doc/crossings.md \
	  "commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with changes')"

# ------------------------------------------------------------------------------
# Datasheet curves and the logic bench's model tables, from a sign-off run
# ------------------------------------------------------------------------------

RUN   ?= build/signoff/impetus_lo
LABEL ?= $(error give LABEL, the run that RUN holds)

plots:
	$(PYTHON) python/plot_datasheet.py $(RUN) doc "$(LABEL)"

tables:
	$(PYTHON) python/logic_tables.py $(RUN) "$(LABEL)"

clean:
	rm -rf build
