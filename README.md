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
| iref | input | 50 uA bias current; must be on at least 10 ns before en rises and may be removed only after en falls. While en is low the pin is held at vss, and after en rises iref alone recharges the pin and its line while the boost is timed from en. The source and its line may carry at most 0.2 pF; more delays start-up, which is held to its 20 ns only up to 0.2 pF |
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
clean-clone run of .ci/run on commit 2443916 (signoff run
signoff/impetus_lo.toml, 8 cores, empty HOME). That run exited 2 in 5200 s.
vco_core, cap_bank and varactor end in SIGNOFF PASS. The macro ended in SIGNOFF
FAIL on two items, and both are mended in the next commit:

- The search bench timed out at the slow corner after 40 minutes, so
  search_time, search_residual and top_frequency were not measured there. Its
  time-out is now 80 minutes, and a separate run of the search bench at slow
  on commit ef6aa6e (`signoff sim signoff/impetus_lo.toml search --corner
  slow`, 50.5 minutes beside other runs) met all three rows: 1.463 us, 0.2534
  band steps and 6.135 GHz.
- The inductor fault (Q 3.3) moved phase_noise from -107.85 to -99.14 dBc/Hz
  at tt and from -106.63 to -99.41 at fast, but the noise bench stopped at slow,
  where the slope on the oscillation was 1.58 dB from the model's, so the fault
  was not counted as caught. That ratio is now a row (tail_slope_agreement)
  instead of a stop. In a faults-only sign-off run of commit ef6aa6e
  (`signoff run signoff/impetus_lo.toml --only faults`) the faulted noise bench
  gave -99.14, -100.60 and -99.41 dBc/Hz at tt, slow and fast, each past the
  limit. That run had not finished its clean runs when these documents were
  written, so its verdict is not recorded; the clean-clone run of 953f0bd below
  caught the fault.

The whole bench now carries 0.2 pF on the iref pin, the most that section 2
allows, and its rows come from separate runs on commit c9d02c2 (`signoff sim
signoff/impetus_lo.toml whole --corner tt`, and likewise at slow and fast):
start-up 14.199, 19.049 and 12.946 ns at tt, slow and fast, startup_pulse
16.775 ns at slow, count error 0, 1 and 1, and the line's capacitance 0.2 pF
at every corner (iref_line).

The clean-clone run of .ci/run on commit 953f0bd (8 cores, empty HOME,
CI=true) exited 0 in 1989 s. vco_core, cap_bank and varactor end in SIGNOFF
PASS and the macro in SIGNOFF OPEN, with only tail_on and hold_settle open
(both out of reach). Its whole-bench figures are those of the runs on c9d02c2
to the last digit. Its search bench met its rows at slow (1.463 us, 0.255 band
steps, 6.13476 GHz), tail_slope_agreement is 0.517 dB at worst (slow), and the
macro's three planted faults were all caught. Its other rows differ from the
datasheet's by at most 0.7 % of the figure, except model_agreement (at most
0.0015 points higher, 0.0821 % at slow), and change no status. Since that
commit the extracted capacitors are written in one order, so two runs of one
tree give the same figures (doc/notes/extraction-order.md).

Every other row of the specification and of the project is met at every
corner except the two rows out of reach, tail_on and hold_settle. phase_noise
is -107.85, -109.01 and -106.63 dBc/Hz at tt, slow and fast, at least 2 dB
inside its limit (phase_noise_margin), because the tail now takes its gate
through tail_filter. The worst figure of each row of the specification in that
run, the whole bench's rows from the runs on c9d02c2, is listed below.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| startup | 20 max ns | 19.049 | slow | met |
| startup_stretch | 10 max ns | 19.049 | slow | missed (stretch) |
| count | 1 max counts | 1 | slow, fast | met |
| calibration_time | 1.5 max us | 1.4541 | tt | met |
| calibration_residual | 1 max steps | 0.1256 | tt | met |
| search_time | 1.5 max us | 1.463 | every corner (slow from the separate run) | met |
| search_residual | 1 max steps | 0.5645 | fast | met |
| phase_noise | -104 max dBc/Hz | -106.63 | fast | met |
| phase_noise_stretch | -110 max dBc/Hz | -106.63 | fast | missed (stretch) |
| model_agreement | 1 max % | 0.0813 | slow | met |
| cover_low | 5 max GHz | 4.74515 | fast | met |
| cover_high | 5.6 min GHz | 6.01618 | slow | met |
| band_overlap | 0 min MHz | 95.485 | slow | met |
| band_overlap_mismatch | 0 min MHz | 123.038 | tt sample 1 | met |
| buffer_swing | 400 min mV | 440.411 | slow temp=85 | met |
| active_current | 14 max mA | 10.987 | tt | met |
| sleep_current | 2 max uA | 0.9862 | tt temp=85 | met |
| logic_bench | 0 max failures | 0 | tt | met |
| logic_reset | 0 max outputs | 0 | tt | met |
| flow_routing | 0 max violations | 0 | tt | met |
| flow_setup | 0 min ns | 0.1355 | tt | met |
| flow_hold | 0 min ns | 0.1163 | tt | met |
| flow_counter_clock | 750 min MHz | 750 | tt | met |
| flow_derate | 5 min % | 5 | tt | met |

The crossings of the specification's ranges that the locked corners leave out
are in doc/crossings.md. `make crossings` ran on the working tree just before
commit 2443916, whose cells and block benches it holds unchanged (the table's
"with changes" refers to documents). Every block works there, buffer_swing
holds at every crossing (448.1 mV at ss with bcs passives, 444.5 mV at ff,
1.08 V, 85 C), and only tail_on and hold_settle miss, as at the sign-off
corners.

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

The tests run the project's pytest (measurement code, deck runner, the whole
bench's line-capacitance measure on a known capacitor, extraction script, the
model's pure functions, the Leeson function and the Icarus testbenches of
lo_cal) and then `signoff run` on every configuration in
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

`make test` and `make calibration` install the Python packages that they
import (numpy, matplotlib, pytest) before anything else, so either works on a
fresh machine. .ci/run builds the netlists and the RTL from source and calls
`make test`, which draws the layouts, runs pytest and then the four sign-off
configurations side by side.

The clean-clone run of commit 953f0bd took 33.2 minutes (1989 s, measured
around .ci/run with an empty HOME and CI=true) on a machine whose `nproc` is 8,
with nothing else running. It is over the 30 minutes aimed at. The macro's
benches ended at 28.1 minutes and the planted faults, which rerun their rows at
every corner, took the last 5. The wall time of each bench in that run is
listed below, from the file times of its run folders
(build/signoff/impetus_lo/spec), with the minutes at which it started and
ended. The CPU minutes are the sums of the CPU times of the run's processes
whose working folder lies inside the clone, sampled every 5 seconds from 10
seconds after the run's start, so processes that lived less than 5 seconds or
worked elsewhere are missing and the figures are lower bounds (212 CPU minutes
in all, 13 of them in the faults).

| Bench | Runs | Longest run (min) | Started to ended (min) | CPU (min, sampled) |
|---|---|---|---|---|
| calibration | 1 | 19.2 (tt) | 0.5 to 19.7 | 18.9 |
| search | 3 | 16.7 (slow) | 0.5 to 17.2 | 41.7 |
| whole | 4 | 10.5 (slow) | 0.5 to 27.5 | 35.7 |
| current | 2 | 9.9 (tt) | 18.3 to 28.1 | 10.4 |
| divider | 3 | 6.7 (slow) | 20.3 to 27.1 | 19.0 |
| agreement | 3 | 6.6 (slow) | 9.5 to 16.2 | 15.9 |
| noise | 3 | 4.5 (slow) | 0.5 to 12.2 | 10.5 |
| tuning | 13 | 2.6 (tt) | 12.2 to 20.4 | 28.9 |
| bank_step | 1 | 2.6 (fast) | 23.1 to 25.7 | 2.6 |
| step_check | 1 | 2.0 (tt) | 23.2 to 25.2 | 1.9 |
| bias_timing | 3 | 1.9 (fast) | 19.5 to 21.9 | 5.1 |
| flow | 1 | 1.0 (tt) | 18.5 to 19.5 | 0.0 |
| bias_loops | 3 | 0.7 (fast) | 19.4 to 20.1 | 1.9 |
| varactor_cv | 3 | 0.5 (tt) | 22.7 to 23.3 | 1.2 |
| chain | 10 | 0.4 (tt_sample_2) | 21.2 to 22.8 | 2.9 |
| prescaler | 3 | 0.3 (slow) | 20.0 to 20.4 | 0.5 |
| hold | 3 | 0.2 (slow) | 22.5 to 22.8 | 0.4 |
| buffer | 2 | 0.1 (slow_temp_-40) | 18.1 to 18.3 | 0.1 |
| logic | 1 | 0.1 (tt) | 18.4 to 18.4 | 0.1 |
| vco | 3 | 0.1 (tt) | 19.2 to 19.4 | 0.1 |

The flow's processes worked outside the clone, so its CPU time was not
sampled. The clean-clone run of 91927a6 took 38.0 minutes (2279 s, at least 241
CPU minutes), and that of 2443916 took 86.7 minutes with `make crossings`
(three simulations at a time) beside it for its first 20 minutes. At 212 CPU
minutes or more, a two-core machine would need at least 106 minutes, too close
to the 120 that CI allows to count on, and no solver or step change with a
recorded comparison has been made to bring it down.

## 5 Open items

Everything that is not met stands in signoff/pending, which every sign-off run
prints.

- tail_on and hold_settle, two project rows, are out of reach after three
  recorded attempts each. The records are doc/out_of_reach/tail_on_1.md to _3.md
  and hold_settle_1.md to _3.md, named in each row's out_of_reach key, with the
  analysis that shows why this design cannot meet them. With the tail filter
  the tail reaches 90 % a few nanoseconds later than before, and start-up
  still holds its 20 ns at every corner.

- CI's time: 33.2 minutes on 8 cores against the 30 aimed at, and at least 212
  CPU minutes, so a machine with 2 cores would need at least 106 of the 120
  minutes that CI allows (section 4).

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
