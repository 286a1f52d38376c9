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
a replica of the pair, at the tail's own drain voltage, and the tail takes its
gate from that reference through a 3.7 kHz low-pass (tail_filter), so the
noise of the reference chain does not reach the tail. A boost from iref and a
wide switch charge the filter at wake.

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
 iref ──► [tail_bias] ──► nbias ──► [tail_filter] ──► VCO tail gate ngate
                     └──► CML bias currents, nref    (R 3.2 Mohm, 13.5 pF, boost at wake)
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
terms, the phase-noise estimate and the main curves. Its figures come from the
clean-clone run of .ci/run on commit 61aef52 (signoff run
signoff/impetus_lo.toml), which exited 0. vco_core, cap_bank and varactor end in
SIGNOFF PASS, and the macro in SIGNOFF OPEN with 43 of 46 rows met. The open
rows are phase_noise, missed at every corner since the estimate carries the
tail current's noise as an FM path (section 5), and tail_on and hold_settle,
out of reach after three recorded attempts. Three of the four planted faults
are caught (bank MSB, bank contact, logic). The inductor fault cannot be caught
while phase_noise misses on the clean tree, and it is listed in
signoff/pending.

The worst figure of each row of the specification in that run is listed below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| startup | 20 max ns | 16.016 | slow | met |
| startup_stretch | 10 max ns | 16.016 | slow | missed (stretch) |
| count | 1 max counts | 1 | slow | met |
| calibration_time | 1.5 max us | 1.4541 | tt | met |
| calibration_residual | 1 max steps | 0.1627 | tt | met |
| search_time | 1.5 max us | 1.463 | tt | met |
| search_residual | 1 max steps | 0.5651 | fast | met |
| phase_noise | -104 max dBc/Hz | -99.28 | fast | missed |
| phase_noise_stretch | -110 max dBc/Hz | -99.28 | fast | missed (stretch) |
| model_agreement | 1 max % | 0.0732 | slow | met |
| cover_low | 5 max GHz | 4.74559 | fast | met |
| cover_high | 5.6 min GHz | 6.01579 | slow | met |
| band_overlap | 0 min MHz | 95.47 | slow | met |
| band_overlap_mismatch | 0 min MHz | 123.301 | tt sample 10 | met |
| buffer_swing | 400 min mV | 410.214 | slow temp=85 | met |
| active_current | 14 max mA | 9.75 | tt | met |
| sleep_current | 2 max uA | 0.7979 | tt temp=85 | met |
| logic_bench | 0 max failures | 0 | tt | met |
| logic_reset | 0 max outputs | 0 | tt | met |
| flow_routing | 0 max violations | 0 | tt | met |
| flow_setup | 0 min ns | 0.1164 | tt | met |
| flow_hold | 0 min ns | 0.1166 | tt | met |
| flow_counter_clock | 750 min MHz | 750 | tt | met |
| flow_derate | 5 min % | 5 | tt | met |

The crossings of the specification's ranges that the locked corners leave out
are in doc/crossings.md (`make crossings` on commit c6b6456, whose cells and
block benches it ran). Every block works there. tail_on and hold_settle miss
as they do at the sign-off corners, and buffer_swing misses 400 mV at ff and ss
at 1.08 V and 85 C (391.5 and 395.3 mV), both listed in signoff/pending.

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

lo_cal's current after done, on kit cells, runs outside CI as well:

    make after-done

.ci/run installs the Python packages that these use, builds the netlists and the
RTL from source, draws the layouts and calls `make test`. The clean-clone run
of commit 61aef52 took 71.0 minutes on 8 cores (4257 s, measured around .ci/run
with an empty HOME), while one more simulation (make after-done) ran beside it
throughout. It is over the 45 minutes aimed at: the calibration transient alone
takes an hour of wall time with nine simulations sharing eight cores, and the
wall times of all the macro's bench runs add up to 8.0 hours. The wall time of each
bench in that run is listed below, from the file times of its run folders
(build/signoff/impetus_lo/spec), with the run's minute at which it started and
ended.

| Bench | Runs | Longest run (min) | Started to ended (min) |
|---|---|---|---|
| calibration | 1 | 62.0 (tt) | 0.0 to 62.0 |
| whole | 4 | 28.6 (fast, 1.08 V) | 0.0 to 64.3 |
| search | 3 | 35.7 (slow) | 0.0 to 35.7 |
| current | 2 | 25.8 (tt) | 34.9 to 60.8 |
| divider | 3 | 22.9 (slow) | 37.5 to 61.7 |
| agreement | 3 | 13.6 (slow) | 9.2 to 33.2 |
| tuning | 13 | 6.7 (tt, sample 4) | 24.1 to 39.0 |
| bank_step | 1 | 6.8 (fast) | 48.4 to 55.2 |
| step_check | 1 | 4.4 (tt) | 48.6 to 53.1 |
| flow | 1 | 4.0 | 35.6 to 39.5 |
| noise | 3 | 3.5 (tt) | 0.0 to 9.2 |
| chain | 10 | 1.7 (tt, sample 6) | 39.5 to 46.8 |
| varactor_cv, hold, prescaler, bias_loops, bias_timing, buffer, logic, vco | 1 to 3 each | 0.9 or less | 34.5 to 48.6 |

The clean-clone run of the next commit, d5e958b, which changes the logic
bench's tables, the after-done bench that CI leaves out and documents only,
exited 0 in 57.9 minutes (3475 s) with nothing else on the machine, and gave the
same verdicts: the calibration took 48.5 minutes, the whole bench's four runs
ended at 52.2 minutes and the faults check took 4.3 minutes. In the run of
61aef52, the faults check followed the benches and took 5.4 minutes, and the drawn
cells' configurations ran beside the macro's in under a minute each. Against
the run of commit 3bdb5b3 (67.8 minutes), the calibration transient runs trap at
4 ps with KLU (a quarter less CPU time, doc/notes/calibration-step.md), the
sleep run of the current bench takes a 1 ns limit with KLU (4 instead of 18
minutes, doc/notes/current-bench-runtime.md), the divider bench takes KLU (3 %
less, doc/notes/divider-bench-runtime.md) and the three drawn cells run beside
the macro. The model now drives every code at its own swing, which makes the
search bench about 50 driven runs a corner instead of 21. KLU on the whole
bench gave the same figures and no measurable saving.

## 5 Open items

Everything that is not met stands in signoff/pending, which every sign-off run
prints.

- phase_noise misses -104 dBc/Hz at every corner since the estimate carries the
  tail current's noise at 1 MHz as an FM path through the swing (DR-32). The
  tail copies 60 times the noise of iref's chain and of its own reference, and
  the frequency moves with the swing through the pairs' capacitance and the
  Groszkowski shift. The circuit is not mended yet (doc/notes/tail-noise-fm.md).
  With the row missed on the clean tree, the planted inductor fault, which
  lowers the estimate further, cannot be caught, and it is listed too.
- tail_on and hold_settle, two project rows, are out of reach after three
  recorded attempts each. The records are doc/out_of_reach/tail_on_1.md to _3.md
  and hold_settle_1.md to _3.md, named in each row's out_of_reach key, with the
  analysis that shows why this design cannot meet them.
- buffer_swing misses 400 mV at two crossings outside the sign-off corners
  (ff and ss at 1.08 V and 85 C), doc/crossings.md.

The stretch goals startup_stretch and phase_noise_stretch are missed at some
corners and gate nothing.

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
  by `make crossings` (python/crossings_table.py).
- doc/out_of_reach/: the three recorded attempts of each row out of reach.
- doc/layout_vco_core.png, doc/layout_cap_bank.png, doc/layout_varactor.png:
  the drawn cells, plotted by layout/plot.py from the GDS that `make layout`
  writes.
- Reference for the complementary core: *Radio-Frequency Integrated-Circuit
  Design for CMOS Single-Chip UWB Systems*, doctoral dissertation, 2008,
  Sections 5.5.2 and 5.6.
