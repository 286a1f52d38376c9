# impetus-lo datasheet

Self-calibrating 5.3 GHz LC oscillator hard macro, IHP SG13G2

## 1 Description

impetus-lo is the local oscillator of a duty-cycled short-range radio. When en
rises it wakes from sleep, searches its 4-bit capacitor bank against a 50 MHz
reference with the varactor held at mid-supply, raises done and hands the
varactor to the radio's loop filter, all within 1.5 us of enable.

The VCO is a complementary cross-coupled core on a 1.0 nH tank. The NMOS pair
is DC-coupled over a 3.0 mA tail. The PMOS pair is AC-coupled and biased from
the sensed tank common mode less a shift that follows the PMOS threshold, so it
needs only its saturation voltage at 1.08 V and -40 C. A binary-weighted MIM
bank sets the band in steps of about 80 MHz, and an accumulation-mode MOS
varactor tunes within the band. A CML buffer drives the LO outputs and a CML
divide-by-2, which is followed by a CML-to-CMOS converter and two TSPC
divide-by-2 stages. The divided clock (VCO / 8) runs the counter of the
calibration logic lo_cal.

vco_core, cap_bank and varactor are drawn in Magic and simulated from their
extracted netlists (capacitance only). The inductor is a lumped model with Q 10
at 5.5 GHz. The other analog blocks are schematic transistors, and lo_cal is
synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow.

### 1.1 Block diagram

Names in brackets are leaf cells, each one xschem schematic under cells/. The
levels above them are SPICE subcircuits in spice/.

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

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | VCO, bank, varactor, bias, LO buffer, CML divider |
| vddd | supply | cml2cmos output, TSPC dividers, code drivers, lo_cal |
| vss | ground | common ground and substrate |
| en | input | 1 runs, 0 sleeps; asynchronous |
| ref_clk | input | 50 MHz CMOS reference, may run in sleep |
| iref | input | 50 uA bias current, sunk to vss while en is low |
| vtune | input | loop-filter voltage, 0.2 V to vdd - 0.2 V, taken over when done rises |
| lo_p, lo_n | output | CML LO, 40 fF load per side |
| div8 | output | VCO / 8 on vddd |
| done | output | calibration finished, synchronous to ref_clk |
| code[3:0] | output | bank code (test) |
| count[8:0] | output | last window's count (test) |

## 3 Operation and timing

### 3.1 Enable sequence

iref must be settled at least 10 ns before en rises and may be removed only
after en falls. While en is low every bias gate is pulled to vss, the gate-bias
dividers are off, ref_clk is stopped at an AND gate ahead of lo_cal and both of
lo_cal's domains are held in reset, so no clock pin toggles in sleep. A low
pulse on en of any length restarts the search.

### 3.2 Calibration

The search is a 4-bit successive approximation of the bank code, MSB first,
starting at code 8. A higher code adds capacitance and lowers the frequency. A
window is 16 reference periods (320 ns) and counts VCO / 8 cycles, so one count
is 25 MHz. A trial keeps its bit when the count reaches 211, so the final code
is the highest one whose count reaches it, and its mid-supply frequency lies
between 62.5 MHz below 5.3 GHz and one step above.

The timeline after en is given below in reference periods (20 ns).

| Step | Periods |
|---|---|
| enable synchroniser, with the divided clock's running report alongside | 2 to 3 |
| report seen, first window opens | 1 |
| four windows | 64 |
| guard period after each of the first three windows (code changes, nothing counted) | 3 |
| fourth decision acknowledged through the reference synchroniser | 2 to 3 |
| total | 72 to 74 |

The counter, comparison and code register run in the divided-clock domain and
take the window's edges through a two-flop synchroniser, so the count is exact
to one. A new bank bit is closed three divided-clock periods before a rejected
one is opened, so the bank never passes through a lower code. done stays low
while the divided clock does not run.

## 4 Operating conditions

The macro is specified over the conditions below. The three sign-off corners
and the crossings that were run outside CI are listed in section 5.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, vddd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| iref | | 50 | | uA |
| ref_clk | | 50 | | MHz |
| Load on lo_p, lo_n | | 40 | | fF |

## 5 Electrical characteristics

TBD

## 6 Typical curves

The curves below are drawn by python/plot_datasheet.py and
python/plot_calibration.py (`make plots`, `make calibration`) from the
waveforms and figures of the run named in section 5.

The model's mid-supply frequency per code at the three corners is shown below
(search bench tables). The dashed line is 5.3 GHz.

![Frequency per code](datasheet_frequency.png)

The start-up envelope of the tank at code 8 is shown below (whole bench). en
rises at 10 ns.

![Start-up envelope](datasheet_startup.png)

The calibration at tt on transistors, with the tank envelope, the code sequence
and done, is shown below (calibration bench).

![Calibration at tt](calibration_tt.png)

The phase-noise estimate against offset is shown below. It feeds the noise
bench's figures through the same Leeson function with every density held flat
over offset, which the thermal sources justify and which leaves flicker
upconversion out.

![Phase noise](datasheet_phase_noise.png)

## 7 Layout

vco_core, cap_bank and varactor are drawn by one Magic Tcl script each
(layout/). The pair rows are interdigitated in an ABBA order with dummies at
their ends, the bank's tank_n side is the mirror image of its tank_p side, and
the inductor stays a lumped model outside the drawn core. Each cell passes its own configuration with zero DRC errors in
the kit's deck, an LVS match and one row on a bench that holds the cell alone.
The sizes are listed below.

| Cell | Size (um) | Row on its own bench |
|---|---|---|
| vco_core | 49 x 71 | core_capacitance at most 400 fF (bench core_alone) |
| cap_bank | 90 x 52 | lsb_step 23 to 35 fF (bench bank_alone) |
| varactor | 89 x 190 | varactor_range at least 54 fF (bench varactor_alone) |

The plots below are drawn by layout/plot.py from the GDS that `make layout`
writes.

![vco_core](layout_vco_core.png)
![cap_bank](layout_cap_bank.png)
![varactor](layout_varactor.png)

## 8 Design review in brief

The plan and the first transistor cut were reviewed for faults. The full
record, with each failing case and its fix, is doc/design_review.rst. Its
findings and the rows or benches that cover them are summarised below.

| No. | Finding | Fix | Covered by |
|---|---|---|---|
| DR-1 | clock pins toggling in sleep | ref_clk gated by en, both domains held in reset | sleep_current |
| DR-2 | whole bench ended before the first count | whole runs 460 ns | count |
| DR-3 | large-signal terms and integration move the frequency by up to 1 % | trap at T/60, model terms | count, model_agreement, step_accuracy |
| DR-4 | varactor range short of one step at slow | two svaricap cells, 2.4 pF coupling | band_overlap, varactor_range |
| DR-5 | pairs too large for 5.95 GHz at code 0 | 1.0 nH, 3 mA, pairs at 400 fF | cover_high, core_capacitance |
| DR-6 | vdd/2 on the flat top of the C-V curve | target 211, gates at vdd/3 | reach_up, reach_down |
| DR-7 | two gate drops do not fit 1.08 V at -40 C | AC-coupled PMOS pair with a tracking shift | tail_headroom |
| DR-8 | tail current late after en | own tail gate node | startup, tail_on (out of reach) |
| DR-9 | done without a divided clock, short en pulses lost | asynchronous clear, acknowledged done | logic_bench, search_time |
| DR-10 | 9-bit increment misses 750 MHz | 2-bit counter with registered carries, adder-free count | flow_setup |
| DR-11 | calibration transient too long for CI | trap at T/60, calibration started first | CI wall time |
| DR-12 | bank passes through code 0 on a step | new bit closed before the old one opens | logic_bench, code_change |
| DR-13 | rejected trial biases the next count | target 211 | logic_bench, search_residual |
| DR-14 | floating TSPC nodes draw current in sleep at 85 C | en forces every divider node to a rail | sleep_current |
| DR-15 | late iref gives a low first count | iref settled 10 ns before en | whole, calibration and current sequences |
| DR-16 | fixed PMOS gate shift clips the swing at ff, 1.08 V | shift follows the PMOS threshold | vco_swing_low_supply |
| DR-17 | tail current spread with headroom | reference under a replica of the pair | tail_current |
| DR-18 | bias loops not shown stable | loops broken and measured | cm_loop_margin, tail_loop_margin |
| DR-19 | gate-bias divider noise reaches the varactor | filtered divider tap | phase_noise, bench gate_noise |
| DR-20 | code 1 above 750 MHz counter clock at fast | fixed capacitance retrimmed | code1_ceiling, prescaler_high |
| DR-21 | gate-bias filter slow after sleep | bypass while hold is high | count, window drift printed by whole |
| DR-22 | next window counts at the old code | one guard period between windows | logic_bench, search_residual |
| DR-23 | late divided clock gives a short first window | window waits for the clock-running report | logic_bench |
| DR-24 | done near 1.5 us at the worst ref_clk phase | report's synchroniser cleared by en | search_time, calibration_time |
| DR-25 | benches fed from made-up stages | real previous stage, edges counted | divider_ratio, chain_ratio |
| DR-26 | RF devices without the RF card | rfmode = 1 | vco, tuning, noise benches |
| DR-27 | transients above the AC resonance | swing-averaged capacitance term in the model | model_agreement, count |

## 9 Rows out of reach

TBD
