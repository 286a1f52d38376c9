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

### 3.1 Specification rows

The table below gives the figures of the sign-off run that .ci/run made on a
clean clone of commit 2961aae (`signoff run signoff/impetus_lo.toml`, every
bench at its corners). vco_core, cap_bank and varactor are simulated from
their extracted netlists (capacitance only, layout/extract.py), the other
blocks from their schematics, and lo_cal as RTL in d_cosim where the logic
acts. The wake transients (whole, calibration, current) run the kit's plain
MOS card, every other bench the RF card on the pairs and bank switches
(doc/notes/rf-card-transient-runtime.md). No figure comes from the model,
which is not built yet.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| startup (ns) | 20 max | 9.82 | 15.9 | 8.64 | yes |
| startup_stretch (ns) | 10 max | 9.82 | 15.9 | 8.64 | no (stretch, gates nothing) |
| count (counts) | 1 max | 1 | 2 | 0 | no, pending |
| calibration_time (us) | 1.5 max | 1.33 |  |  | yes |
| calibration_residual (steps) | 1 max | 0.302 |  |  | yes |
| search_time (us) | 1.5 max |  |  |  | not measured, pending |
| search_residual (steps) | 1 max |  |  |  | not measured, pending |
| phase_noise (dBc/Hz) | -104 max |  |  |  | not measured, pending |
| phase_noise_stretch (dBc/Hz) | -110 max |  |  |  | not measured |
| model_agreement (%) | 1 max |  |  |  | not measured, pending |
| cover_low (GHz) | 5 max | 4.66 | 4.54 | 4.79 | yes |
| cover_high (GHz) | 5.6 min | 6.22 | 6.13 | 6.3 | yes |
| band_overlap (MHz) | 0 min | 128 | 98.6 | 160 | yes |
| band_overlap_mismatch (MHz) | 0 min | 127 (worst of 10 samples) |  |  | yes |
| buffer_swing (mV) | 400 min |  | 510 / 432 (-40, 85) |  | yes |
| active_current (mA) | 14 max | 9.62 (8.83 analog and drivers, 0.79 logic at 669 MHz) |  |  | yes |
| sleep_current (uA) | 2 max | 0.712 (temp 85) |  |  | yes |
| logic_bench (failures) | 0 max |  |  |  | not measured, pending |
| logic_reset (outputs) | 0 max |  |  |  | not measured, pending |
| flow_routing (violations) | 0 max |  |  |  | not measured, pending |
| flow_setup (ns) | 0 min |  |  |  | not measured, pending |
| flow_hold (ns) | 0 min |  |  |  | not measured, pending |
| flow_counter_clock (MHz) | 750 min |  |  |  | not measured, pending |
| flow_derate (%) | 5 min |  |  |  | not measured, pending |

### 3.2 Project rows

Project rows of the same run are listed below. Each holds a design-review
budget or a block's own function.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| startup_tt (ns) | 20 max | 9.82 |  |  | yes |
| vco_swing (mV) | 500 min | 685 | 658 | 743 | yes |
| vco_swing_low_supply (mV) | 500 min |  |  | 677 (vdd 1.08) | yes |
| tail_current (mA) | 2.6 to 3.5 | 3 | 2.76 | 3.43 | yes |
| cm_loop_margin (deg) | 45 min |  | 96.9 | 98.9 | yes |
| tail_loop_margin (deg) | 45 min | 91.5 | 89.7 | 95.4 | yes |
| tail_headroom (mV) | 0 min |  | 32.4 |  | yes |
| core_capacitance (fF) | 400 max | 243 | 246 | 244 | yes |
| reach_up (steps) | 0.9 min | 1.51 | 1.27 | 1.8 | yes |
| reach_down (steps) | 0.9 min | 1.31 | 1.09 | 1.59 | yes |
| code1_ceiling (GHz) | 6 max |  |  | 5.97 | yes |
| band_order (MHz) | 30 min | 59.1 | 60.8 | 56.7 | yes |
| prescaler_low (ratio) | 1.99 to 2.01 | 2 | 2 | 2 | yes |
| prescaler_high (ratio) | 1.99 to 2.01 | 2 | 2 | 2 | yes |
| divider_ratio (ratio) | 3.99 to 4.01 | 4 | 4 | 4 | yes |
| chain_ratio (ratio) | 7.99 to 8.01 | 8 | 8 | 8 | yes |
| chain_ratio_mismatch (ratio) | 7.99 to 8.01 | 8 (worst of 10 samples) |  |  | yes |
| band_order_mismatch (MHz) | 30 min | 58.9 (worst of 10 samples) |  |  | yes |
| hold_settle (ns) | 10 max | 53.0 | 53.0 | 53.0 | no, pending |
| varactor_range (fF) | 54 min | 84.5 | 78.4 | 90.0 | yes |
| tail_on (ns) | 3 max | 8.13 | 19.0 | 8.28 | no, pending |
| code_change (GHz) | 6 max |  |  | 5.73 | yes |
| step_accuracy (%) | 0.1 max | 0.0456 |  |  | yes |

### 3.3 Extracted against schematic

The frequency at mid-supply per code is shown below for the extracted cells
(tuning bench of the run above) and for their schematics without wire loads
(`signoff sim signoff/impetus_lo.toml tuning --schematic --samples 0` at each
corner, on the cells of commit 2961aae). The extracted core holds about 53 fF
less than its schematic, because the extracted devices carry their own
junctions and overlaps in place of the kit's pre-layout estimates, while the
bank's wiring adds to the tank. Code 0 is therefore about 10 MHz lower on the
extracted cells, and codes 8 and 15 are 35 to 65 MHz higher.

| Code | tt extracted (GHz) | tt schematic (GHz) | slow extracted (GHz) | slow schematic (GHz) | fast extracted (GHz) | fast schematic (GHz) |
|---|---|---|---|---|---|---|
| 0 | 6.016 | 6.030 | 5.944 | 5.954 | 6.078 | 6.088 |
| 8 | 5.228 | 5.192 | 5.110 | 5.072 | 5.347 | 5.306 |
| 15 | 4.748 | 4.689 | 4.613 | 4.555 | 4.889 | 4.825 |

The start-up, the swing and the first count at code 8 on the extracted cells
are listed below (bench whole of the run above). The drift is the difference
in counts between the first and the second half of the first window, which
shows how far the settling of the bias after enable reaches into the count. The whole bench was not run on the present
schematics, so no schematic column is given for it. The first cut's schematic
gave 7.7, 9.4 and 5.9 ns and 613, 634 and 557 mV (commit f2b18d6), with
another bias and estimated wire loads.

| Corner | Start-up (ns) | Swing (mV) | Count / model | First window drift (counts) |
|---|---|---|---|---|
| tt | 9.8 | 685 | 214 / 213 | 2.0 |
| slow | 15.9 | 658 | 206 / 208 | -2.4 |
| fast | 8.6 | 743 | 218 / 218 | 1.9 |
| fast at 1.08 V | 10.3 | 677 | 217 / 218 | 1.9 |

### 3.4 Layout

Each drawn cell passes its own configuration (signoff/vco_core.toml,
cap_bank.toml, varactor.toml) with zero DRC errors in the kit's deck, an LVS
match and its row on a bench that holds the cell alone, in the same run.

| Cell | Size (um) | Row on its own bench |
|---|---|---|
| vco_core | 49 x 71 | core_capacitance at most 400 fF (bench core_alone) |
| cap_bank | 90 x 52 | lsb_step 23 to 35 fF (bench bank_alone) |
| varactor | 89 x 190 | varactor_range at least 54 fF (bench varactor_alone) |

The start-up and code sequence of the calibration run are shown below
(doc/calibration_tt.png, drawn by python/plot_calibration.py from that run's
waveform). The search goes 8, 12, 10, 9 and ends on 9 (5.276 GHz in the
transient, residual 0.30 steps); done rises 1.334 us after en.

![Calibration at tt](doc/calibration_tt.png)

![vco_core](doc/layout_vco_core.png)
![cap_bank](doc/layout_cap_bank.png)
![varactor](doc/layout_varactor.png)

## 4 Use

The main job runs the full calibration on transistors at the typical corner,
prints its figures and writes build/calibration_tt.png (tank envelope, code
sequence and done):

    make calibration

The drawn cells are built from their scripts into build/layout (GDS) and
build/pex (extracted netlists, capacitance only):

    make layout

The tests run the project's pytest (measurement code, deck runner, extraction
script and the directed Icarus test of lo_cal) and then `signoff run` on every
configuration in signoff/ (the macro and the three drawn cells):

    make test

The crossings of the specification's ranges that the locked corners leave out
(section 3.3) run outside CI and rewrite doc/crossings.md:

    make crossings

.ci/run installs the Python packages that these use, builds the netlists and the
RTL from source, draws the layouts and calls `make test`. The clean-clone run of
commit 2961aae, whose figures section 3 gives, took 55.3 minutes on 8 cores
(3315 s, measured around .ci/run with an empty HOME). It ended in SIGNOFF OPEN
for the macro and SIGNOFF PASS for the three drawn cells, with the bank's MSB
fault caught by band_order and the bank's contact fault by LVS. The
calibration transient (about 50 minutes) is the longest run.

## 5 Open items

Everything that is not built or not met yet stands in signoff/pending, which
every sign-off run prints. In short:

- the Python model (frequency per code with its large-signal terms, search,
  residual and phase noise) with the rows that it carries, the self-checking
  logic bench and the OpenROAD flow of lo_cal, and the two faults that come
  with them;
- count, held against the first-cut model (the AC resonance at the bias
  point), 2 counts off at the slow corner;
- tail_on and hold_settle, missed after three recorded attempts each
  (doc/notes/dr-8-tail-timing.md, doc/notes/tune_hold-settling.md);
- two crossings that fail (doc/crossings.md): the divider chain at ss and
  1.08 V (cml2cmos does not reach the rail) and div_cml at 4.5 GHz at ff, 85 C
  and 1.08 V;
- the RF card on the buffer pair, which waits for div_cml's low end.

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
