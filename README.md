# impetus-lo

impetus-lo is a self-calibrating 5.3 GHz LC oscillator hard macro in IHP SG13G2
for a duty-cycled short-range radio. When en rises it wakes from sleep, searches
its 4-bit capacitor bank against a 50 MHz reference with the varactor held at
mid-supply, raises done and hands the varactor to the loop filter, all within
1.5 us. A complementary cross-coupled core reuses its tail current in an NMOS and
a PMOS pair on one tank. Because both gate drops and the tail do not fit 1.08 V
at the slow corner, the PMOS pair is AC-coupled and biased from the sensed tank
common mode less a shift that follows the PMOS threshold, so it needs only its
saturation voltage at every corner. The tail's reference transistor works under
a replica of the pair, at the tail's own drain voltage.

vco_core, cap_bank and varactor are drawn in Magic, each by one Tcl script, and
every macro bench simulates them from their extracted netlists. The other blocks
are schematic transistors. The calibration logic lo_cal is RTL, with a
self-checking testbench and the kit's OpenROAD flow. A Python model
(python/impetus_lo/model/) gives the frequency per code with its large-signal
terms, drives the search of the RTL and estimates the phase noise. The
datasheet is doc/datasheet.md.

## 1 Block diagram

Names in brackets are leaf cells (one xschem schematic each under cells/). The
levels above them are hand-written SPICE in spice/, the logic is rtl/lo_cal.sv.

```
 iref ──► [tail_bias] ──► VCO tail gate, CML bias currents, nref
                              │
 vtune ─► [tune_hold] ─► [varactor] ─┐
                                     ├─ tank_p/tank_n ─► [lo_buffer] ─► lo_p/lo_n (40 fF each)
 ind_tank (1.0 nH, Q 10, lumped) ────┤                       │
 [cap_bank] ◄─ kit-cell drivers ◄────┤                  [div_cml] ÷2
 [vco_core] NMOS + AC-coupled PMOS ──┘                       │
                                                         [cml2cmos]
                                                             │
                                                  [div_tspc] ÷2 ─► [div_tspc] ÷2 ─► div8
 ref_clk ─► AND en ─► lo_cal (SystemVerilog) ◄───────────────────────────────────────┘
 en ─────────────────► lo_cal ─► code[3:0], hold, done, count[8:0]
```

## 2 Ports

The macro has the following ports. Supplies run from 1.08 to 1.32 V and the
temperature from -40 to 85 C.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | VCO, bank, varactor, bias, LO buffer, CML divider |
| vddd | supply | cml2cmos output, TSPC dividers, code drivers, lo_cal |
| vss | ground | common ground and substrate |
| en | input | 1 runs, 0 sleeps; asynchronous |
| ref_clk | input | 50 MHz CMOS reference, may run in sleep |
| iref | input | 50 uA bias current; must be settled at least 10 ns before en rises and may be removed only after en falls. While en is low it is sunk to vss |
| vtune | input | loop-filter voltage, 0.2 V to vdd - 0.2 V, taken over when done rises |
| lo_p, lo_n | output | CML LO, 40 fF load per side |
| div8 | output | VCO / 8 on vddd |
| done | output | calibration finished, synchronous to ref_clk |
| code[3:0] | output | bank code (test) |
| count[8:0] | output | last window's count (test) |

## 3 Results

doc/datasheet.md gives every row of the specification and of the project at
every corner, each marked as model, schematic or extracted, with the model's
terms, the phase-noise estimate and the main curves. Its figures come from
the clean-clone run of .ci/run on commit 061e083 (signoff run
signoff/impetus_lo.toml). In that run every row of the specification is met at
every corner it names, except the two stretch goals, which gate nothing. Its
spec check ended open, because two project rows, tail_on and hold_settle, are
out of reach after three recorded attempts (section 5). The run ended in
SIGNOFF FAIL at the macro's faults check: the bank's MSB fault, the bank's contact
fault (cap_bank, SIGNOFF PASS) and the logic fault were caught, but the
inductor fault of that commit (series resistance doubled) was not, because the
wider tune_hold switch had lowered the noise at the slow corner. It was
replaced by a tripled resistance, which scratch runs of the noise bench catch
at tt and slow (doc/notes/phase-noise-estimate.md).

The worst figure of each row of the specification is listed below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| startup | 20 max ns | 15.924 | slow | met |
| startup_stretch | 10 max ns | 15.924 | slow | missed (stretch) |
| count | 1 max counts | 1.0 | fast | met |
| calibration_time | 1.5 max us | 1.4541 | tt | met |
| calibration_residual | 1 max steps | 0.3052 | tt | met |
| search_time | 1.5 max us | 1.463 | tt | met |
| search_residual | 1 max steps | 0.5001 | fast | met |
| phase_noise | -104 max dBc/Hz | -107.1 | slow | met |
| phase_noise_stretch | -110 max dBc/Hz | -107.1 | slow | missed (stretch) |
| model_agreement | 1 max % | 0.6449 | fast | met |
| cover_low | 5 max GHz | 4.79017 | fast | met |
| cover_high | 5.6 min GHz | 6.12743 | slow | met |
| band_overlap | 0 min MHz | 98.549 | slow | met |
| band_overlap_mismatch | 0 min MHz | 127.19 | tt sample 1 | met |
| buffer_swing | 400 min mV | 421.424 | slow temp=85 | met |
| active_current | 14 max mA | 9.758 | tt | met |
| sleep_current | 2 max uA | 0.7784 | tt temp=85 | met |
| logic_bench | 0 max failures | 0.0 | tt | met |
| logic_reset | 0 max outputs | 0.0 | tt | met |
| flow_routing | 0 max violations | 0.0 | tt | met |
| flow_setup | 0 min ns | 0.1404 | tt | met |
| flow_hold | 0 min ns | 0.1218 | tt | met |
| flow_counter_clock | 750 min MHz | 750.0 | tt | met |
| flow_derate | 5 min % | 5.0 | tt | met |

The crossings of the specification's ranges that the locked corners leave out
are in doc/crossings.md (commit 26b0194). The divider chain, which failed two
of them there, was mended and run again at those crossings in scratch runs
(doc/notes/crossings-divider.md).

## 4 Use

The main job runs the full calibration on transistors at the typical corner,
prints its figures and writes build/calibration_tt.png (tank envelope, code
sequence and done):

    make calibration

The drawn cells are built from their scripts into build/layout (GDS) and
build/pex (extracted netlists, capacitance only), and lo_cal goes through the
kit's OpenROAD flow into build/flow:

    make layout
    make flow

The tests run the project's pytest (measurement code, deck runner, extraction
script, the model's pure functions, the Leeson function and the Icarus
testbenches of lo_cal) and then `signoff run` on every configuration in
signoff/ (the macro and the three drawn cells). The four runs start together,
and each log is printed once its run ends:

    make test

The datasheet's curves and the logic testbench's model tables are written from
a sign-off run (RUN, by default build/signoff/impetus_lo, and LABEL, the name
of that run):

    make plots LABEL="..."
    make tables LABEL="..."

The crossings of the specification's ranges that the locked corners leave out
run outside CI and rewrite doc/crossings.md:

    make crossings

lo_cal as kit cells through a whole search, for its current after done, takes
about two hours and runs outside CI as well:

    make after-done

.ci/run installs the Python packages that these use, builds the netlists and the
RTL from source, draws the layouts and calls `make test`. The clean-clone run
of commit 061e083, whose figures the datasheet gives, took 72.1 minutes on 8
cores (4327 s, measured around .ci/run with an empty HOME). It stopped at the
macro's faults check (section 3), so vco_core and varactor were not run in it.
They passed in the clean-clone run of commit 2961aae, and neither cell, its
layout script nor its bench has changed since. The calibration transient and
the current bench (about 60 minutes each) are the longest runs. The clean-clone
run of commit 3bdb5b3, with the doubled-resistance fault replaced by a tripled
one, took 67.8 minutes (4070 s, same measure) and exited 0: the macro ended in
SIGNOFF OPEN with only tail_on and hold_settle open, vco_core, cap_bank and
varactor in SIGNOFF PASS, and all four planted faults caught (the inductor
fault at -99.8, -100.6 and -99.9 dBc/Hz at tt, slow and fast).

## 5 Open items

Everything that is not met stands in signoff/pending, which every sign-off run
prints. Two project rows are out of reach after three recorded attempts each:
tail_on (doc/notes/dr-8-tail-timing.md) and hold_settle
(doc/notes/tune_hold-settling.md). Their best figures are in section 9 of the
datasheet. The stretch goals startup_stretch and phase_noise_stretch are missed
at some corners; they gate nothing.

## 6 Sign-off

The project needs `signoff` (the sign-off command installed on this machine,
`signoff help`). It runs every bench at the typical, slow and fast corners of
process, supply and temperature, with fixed-seed mismatch where a row asks for
it, and holds each figure to the specification's limits in
signoff/impetus_lo.limits.toml, a locked copy that the project never edits. Only
SIGNOFF PASS, the last line of `signoff run`, is signed off. The three drawn
cells end in SIGNOFF PASS. The macro ends in SIGNOFF OPEN, because the rows and
parts in signoff/pending are still open.

## 7 Documents

- doc/datasheet.md: the macro's datasheet, with every row at every corner,
  the model's terms, the phase-noise estimate and the main curves.
- doc/design_review.rst: faults found in the plan, with the test or run that
  covers each.
- doc/notes/: one short note for each design failure met, with its cause and fix.
- doc/crossings.md: every block bench at the crossings of the ranges, generated
  by `make crossings`.
- doc/layout_vco_core.png, doc/layout_cap_bank.png, doc/layout_varactor.png:
  the drawn cells, plotted by layout/plot.py from the GDS that `make layout`
  writes.
- Reference for the complementary core: *Radio-Frequency Integrated-Circuit
  Design for CMOS Single-Chip UWB Systems*, doctoral dissertation, 2008,
  Sections 5.5.2 and 5.6.
