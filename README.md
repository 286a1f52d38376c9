# impetus-lo

impetus-lo is a self-calibrating 5.3 GHz LC oscillator hard macro in IHP SG13G2
for a duty-cycled short-range radio. When en rises it wakes from sleep, searches
its 4-bit capacitor bank against a 50 MHz reference with the varactor held at
mid-supply, raises done and hands the varactor to the loop filter, all within
1.5 us. A complementary cross-coupled core reuses its tail current in an NMOS and
a PMOS pair on one tank. Because both gate drops and the tail do not fit 1.08 V
at the slow corner, the PMOS pair is AC-coupled and biased from the sensed tank
common mode, so it needs only its saturation voltage.

This release holds every analog block as first-cut schematic transistors, the
calibration logic as RTL, and the whole macro calibrating on transistors at the
typical corner. Layout, the Python model and the logic's flow are not built yet
(section 5).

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

RESULTS_TABLE

## 4 Use

The main job runs the full calibration on transistors at the typical corner,
prints its figures and writes build/calibration_tt.png (tank envelope, code
sequence and done):

    make calibration

The tests run the project's pytest (measurement code, deck runner and the
directed Icarus test of lo_cal) and then `signoff run` on every configuration in
signoff/:

    make test

.ci/run installs the Python packages that these use, builds the netlists and the
RTL from source and calls `make test`. TOOLS_NOTE

## 5 Open items

Everything that is not built or not met yet stands in signoff/pending, which
every sign-off run prints. OPEN_ITEMS

## 6 Sign-off

The project needs `signoff` (the sign-off command installed on this machine,
`signoff help`). It runs every bench at the typical, slow and fast corners of
process, supply and temperature, with fixed-seed mismatch where a row asks for
it, and holds each figure to the specification's limits in
signoff/impetus_lo.limits.toml, a locked copy that the project never edits. Only
SIGNOFF PASS, the last line of `signoff run`, is signed off. This release ends
in SIGNOFF OPEN, because the rows and parts in signoff/pending are still open.

## 7 Documents

- doc/design_review.rst: faults found in the plan, with the test or run that
  covers each.
- doc/notes/: one short note for each design failure met, with its cause and fix.
- Reference for the complementary core: *Radio-Frequency Integrated-Circuit
  Design for CMOS Single-Chip UWB Systems*, doctoral dissertation, 2008,
  Sections 5.5.2 and 5.6.
