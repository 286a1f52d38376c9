# impetus-lo datasheet

Self-calibrating 5.3 GHz LC oscillator hard macro, IHP SG13G2

## 1 Description

impetus-lo is the local oscillator of a duty-cycled short-range radio. When en
rises it wakes from sleep, searches its 4-bit capacitor bank against a 50 MHz
reference with the varactor held at mid-supply, raises done and hands the
varactor to the radio's loop filter, all within 1.5 us of enable.

The VCO is a complementary cross-coupled core on a 1.0 nH tank. The NMOS pair is
DC-coupled over a 3.0 mA tail, whose gate is fed from the reference diode
through a 3.7 kHz low-pass, so the reference chain's noise does not reach the
tail. The PMOS pair is AC-coupled and biased from the
sensed tank common mode less a shift that follows the PMOS threshold, so it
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

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | VCO, bank, varactor, bias, LO buffer, CML divider |
| vddd | supply | cml2cmos output, TSPC dividers, code drivers, lo_cal |
| vss | ground | common ground and substrate |
| en | input | 1 runs, 0 sleeps; asynchronous |
| ref_clk | input | 50 MHz CMOS reference, may run in sleep |
| iref | input | 50 uA bias current, held at vss while en is low; at most 0.2 pF on the source and its line |
| vtune | input | loop-filter voltage, 0.2 V to vdd - 0.2 V, taken over when done rises |
| lo_p, lo_n | output | CML LO, 40 fF load per side |
| div8 | output | VCO / 8 on vddd |
| done | output | calibration finished, synchronous to ref_clk |
| code[3:0] | output | bank code (test) |
| count[8:0] | output | last window's count (test) |

## 3 Operation and timing

### 3.1 Enable sequence

iref must be on at least 10 ns before en rises and may be removed only after en
falls. While en is low the pin is held at vss, and after en rises iref alone
recharges the pin and its line while the boost is timed from en. The source and
its line may carry at most 0.2 pF. More delays start-up, which is held to its 20
ns only up to 0.2 pF. While en is low every bias gate is pulled to vss, the
gate-bias dividers are off, ref_clk is stopped at an AND gate ahead of lo_cal
and both of lo_cal's domains are held in reset, so no clock pin toggles in
sleep. A low pulse on en of any length restarts the search.

The VCO tail's gate ngate is fed from the reference diode nbias through
tail_filter's low-pass (R1, rhigh of 3.2 Mohm at tt, and C1, 13.5 pF of
cap_cmim). At wake, three paths charge C1 within a few nanoseconds, listed
below in the order in which they open.

| Path | Closed | What it does |
|---|---|---|
| boost | from en for 7.5 to 12 ns | 20 times a copy of the iref diode (about 2 mA) into nbias, where ten copies of XM10 beside the replica take most of it, so nbias stays near the diode voltage |
| wide switch (80u) | from en for 20 to 45 ns | ties ngate to nbias while C1 charges and the reference settles |
| small switch (16u, half-size dummies) | from en until done | trims ngate to nbias, then opens at done with a step under 0.1 % of the tail |

Both timers are emptied as soon as en falls, so a low pulse of any length gives
a full boost at the next rise. In sleep ngate is held at vss by a stacked clamp
and the filter draws no current. After done the tail follows the reference
through the filter alone.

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

The reference timer counts its windows and stops in the fourth window's guard
period, so no fifth window opens. Once the search has finished, the kit's latch
clock gate (sg13g2_lgcp_1) stops the clock of every register of the
divided-clock domain, and en opens it again. After done no register and no
clock pin of that domain toggles (DR-28, DR-40).

The divider chain (lo_buffer, div_cml, cml2cmos and two div_tspc) keeps running
after done, because it gives div8 to the loop that follows. At 5.3 GHz, tt,
1.2 V and 27 C it draws 4.67 mA, 4.42 mA from vdd (lo_buffer, div_cml and the
input stage of cml2cmos) and 0.25 mA from vddd (cml2cmos output and both
div_tspc), tail_bias not included (a scratch run of the chain bench's tt deck
with the tank stand-in at 5.3 GHz and 0.5 V, supply currents averaged over eight
div8 periods).

## 4 Operating conditions

The macro is specified over the conditions below. The three sign-off corners and
the crossings that were run outside CI are listed in section 5.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, vddd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| iref | | 50 | | uA |
| Capacitance on iref (source and line) | | | 0.2 | pF |
| ref_clk | | 50 | | MHz |
| Load on lo_p, lo_n | | 40 | | fF |

## 5 Electrical characteristics

### 5.1 Sources of the figures

Every figure in this section comes from one run: the clean-clone run of .ci/run
on commit 2443916 (signoff run signoff/impetus_lo.toml, 8 cores, empty HOME),
unless a figure names another run. In that run the search bench timed out at
the slow corner (40 minutes, with every bench sharing the machine), so its rows
at slow (search_time, search_residual, top_frequency) come from a separate run
of the search bench at slow (`signoff sim signoff/impetus_lo.toml search
--corner slow`) on commit ef6aa6e, which raised its time-out to 80 minutes
and changed nothing else that the bench runs. The rows at tt and fast are
the figures that the run's search bench printed. The rows of the whole bench
(startup, startup_stretch, count, startup_tt, startup_pulse, iref_line,
vco_swing and vco_swing_low_supply) come from separate runs of the whole bench
on commit c9d02c2, which puts 0.2 pF on the iref pin (`signoff sim
signoff/impetus_lo.toml whole --corner tt`, and likewise at slow and fast, the
three side by side, 10 to 12 minutes each). The clean-clone run of .ci/run on
commit 953f0bd (8 cores, empty HOME) gave the same whole-bench figures to the
last digit, and tail_slope_agreement, a row since commit ef6aa6e, comes from
it. Its other rows differ from those listed here by at most 0.7 % of the
figure, except model_agreement (at most 0.0015 points higher), and change no
status; they were not taken into this section. vco_core, cap_bank and
varactor are simulated from their extracted netlists (capacitance only,
layout/extract.py) and the other blocks from their schematics. The Source column
marks each row as extracted (its bench holds a drawn cell), schematic (it holds
none), model (the Python model of section 5.4 with its own block simulations),
RTL (lo_cal in Icarus) or flow (lo_cal after the kit's OpenROAD flow). The wake
transients (whole, calibration, current) run the kit's plain MOS card, because
its RF card made them too long for CI (doc/notes/rf-card-transient-runtime.md),
and the whole bench's count is held to the model taken on the same card. Every
other bench runs the RF card on the pairs, the bank switches and the buffer
pair. The specification's corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C,
wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

### 5.2 Specification rows

The rows of the specification are listed below with their figures at each
corner. "Other" holds rows that the specification sets at another supply,
temperature or over mismatch samples.

| Row | Limit | Unit | tt | slow | fast | Other | Source | Status |
|---|---|---|---|---|---|---|---|---|
| startup | 20 max | ns | 14.199 | 19.049 | 12.946 |  | extracted | met |
| startup_stretch | 10 max | ns | 14.199 | 19.049 | 12.946 |  | extracted | missed (stretch) |
| count | 1 max | counts | 0.0 | 1.0 | 1.0 |  | extracted | met |
| calibration_time | 1.5 max | us | 1.4541 |  |  |  | extracted | met |
| calibration_residual | 1 max | steps | 0.1256 |  |  |  | extracted | met |
| search_time | 1.5 max | us | 1.463 | 1.463 | 1.463 |  | model | met |
| search_residual | 1 max | steps | 0.3951 | 0.2534 | 0.5645 |  | model | met |
| phase_noise | -104 max | dBc/Hz | -107.85 | -109.01 | -106.63 |  | model | met |
| phase_noise_stretch | -110 max | dBc/Hz | -107.85 | -109.01 | -106.63 |  | model | missed (stretch) |
| model_agreement | 1 max | % | 0.0437 | 0.0813 | 0.0289 |  | model and extracted | met |
| cover_low | 5 max | GHz | 4.61784 | 4.49531 | 4.74515 |  | extracted | met |
| cover_high | 5.6 min | GHz | 6.11307 | 6.01618 | 6.19906 |  | extracted | met |
| band_overlap | 0 min | MHz | 123.721 | 95.485 | 155.099 |  | extracted | met |
| band_overlap_mismatch | 0 min | MHz |  |  |  | 123.038 worst of 10 samples (tt sample 1) | extracted | met |
| buffer_swing | 400 min | mV |  |  |  | 512.943 at slow temp=-40; 440.411 at slow temp=85 | schematic | met |
| active_current | 14 max | mA | 10.987 |  |  |  | extracted | met |
| sleep_current | 2 max | uA |  |  |  | 0.9862 at tt temp=85 | extracted | met |
| logic_bench | 0 max | failures | 0.0 |  |  |  | RTL | met |
| logic_reset | 0 max | outputs | 0.0 |  |  |  | RTL | met |
| flow_routing | 0 max | violations | 0.0 |  |  |  | flow | met |
| flow_setup | 0 min | ns | 0.1355 |  |  |  | flow | met |
| flow_hold | 0 min | ns | 0.1163 |  |  |  | flow | met |
| flow_counter_clock | 750 min | MHz | 750.0 |  |  |  | flow | met |
| flow_derate | 5 min | % | 5.0 |  |  |  | flow | met |

### 5.3 Project rows

The project's own rows hold a design-review budget or a block's own function.
They are listed below.

| Row | Limit | Unit | tt | slow | fast | Other | Source | Status |
|---|---|---|---|---|---|---|---|---|
| startup_tt | 20 max | ns | 14.199 |  |  |  | extracted | met |
| startup_pulse | 20 max | ns |  | 16.775 |  |  | extracted | met |
| iref_line | 0.2 min | pF | 0.2 | 0.2 | 0.2 |  | extracted | met |
| vco_swing | 500 min | mV | 693.0 | 650.1 | 746.3 |  | extracted | met |
| vco_swing_low_supply | 500 min | mV |  |  |  | 681.0 at fast vdd=1.08 | extracted | met |
| tail_current | 2.6 to 3.5 | mA | 2.98494 | 2.74626 | 3.43635 |  | extracted | met |
| cm_loop_margin | 45 min | deg |  | 106.456 | 100.867 |  | extracted | met |
| tail_loop_margin | 45 min | deg | 76.3454 | 76.3454 | 76.3454 |  | extracted | met |
| filter_loop_gain | -6 max | dB | -26.8576 | -21.0498 | -43.2691 |  | extracted | met |
| phase_noise_margin | -106 max | dBc/Hz | -107.85 | -109.01 | -106.63 |  | model | met |
| tail_slope_agreement | -1.5 to 1.5 | dB | 0.052 | 0.517 | -0.361 |  | model | met |
| tail_peak | 3.5 max | mA | 3.01511 | 3.03515 | 3.40735 |  | extracted | met |
| done_step | -0.1 to 0.1 | % | 0.0633364 | 0.066979 | 0.0297315 |  | extracted | met |
| gate_leakage | -1 to 1 | % | 0.405302 | 0.381394 | -0.0486155 |  | extracted | met |
| tail_headroom | 0 min | mV |  | 33.1983 |  |  | extracted | met |
| core_capacitance | 400 max | fF | 243.266 | 246.225 | 243.799 |  | extracted | met |
| reach_up | 0.9 min | steps | 1.51228 | 1.27228 | 1.79739 |  | extracted | met |
| reach_down | 0.9 min | steps | 1.31247 | 1.08811 | 1.58809 |  | extracted | met |
| code1_ceiling | 6 max | GHz |  |  | 5.94202 |  | model | met |
| top_frequency | 6.4 max | GHz | 6.20109 | 6.13487 | 6.23638 |  | model | met |
| band_order | 30 min | MHz | 57.251 | 58.833 | 54.996 |  | extracted | met |
| prescaler_low | 1.99 to 2.01 | ratio | 2.0 | 2.0 | 2.0 |  | schematic | met |
| prescaler_high | 1.99 to 2.01 | ratio | 2.0 | 2.0 | 2.0 |  | schematic | met |
| divider_ratio | 3.99 to 4.01 | ratio | 4.0 | 4.0 | 4.0 |  | schematic | met |
| chain_ratio | 7.99 to 8.01 | ratio | 8.0 | 8.0 | 8.0 |  | schematic | met |
| chain_ratio_mismatch | 7.99 to 8.01 | ratio |  |  |  | 8.0 worst of 10 samples (tt sample 1) | schematic | met |
| band_order_mismatch | 30 min | MHz |  |  |  | 57.106 worst of 10 samples (tt sample 5) | extracted | met |
| hold_settle | 10 max | ns | 53.009 | 53.0098 | 53.0127 |  | extracted | missed |
| varactor_range | 54 min | fF | 84.4741 | 78.4001 | 90.0441 |  | extracted | met |
| tail_on | 3 max | ns | 11.283 | 21.6143 | 9.7614 |  | extracted | missed |
| code_change | 6 max | GHz |  |  | 5.65842 |  | extracted | met |
| step_accuracy | 0.1 max | % | 0.0451404 |  |  |  | extracted | met |

### 5.4 Frequency model

The model (python/impetus_lo/model/frequency.py) starts from the AC resonance of
the extracted tank with vco_core at its bias point and adds two large-signal
terms. Each code is modelled at its own swing. The blocks are driven through a
floating source in place of the inductor, first at 0.60 and 0.80 V and then in
steps of 0.15 V outward until the blocks' net in-phase current changes sign, and
the swing is where that current cancels the inductor's loss (describing
function). One more run at the swing gives each block's swing-averaged
capacitance and the harmonics of the core current:

    f = f_ac (1 - dC / (2 C)) (1 + df_G / f)
    df_G / f = -1 / (2 Q^2) * sum over n >= 2 of n^2 / (n^2 - 1) * (I_n / I_1)^2

I_1 is the core's fundamental current in phase with the tank voltage, the part
that supplies the tank's loss. The whole fundamental is 1.5 to 2.4 times larger,
because most of it charges the pairs' capacitance, and dividing by it made the
term 3 to 7 times too small (DR-29, doc/notes/model-groszkowski-in-phase.md).

The model is never fitted to the transients that it is compared with. Its terms
at code 8 and its agreement with free-running transients of the same tank at
codes 0, 8 and 15 are listed below.

| Term | tt | slow | fast |
|---|---|---|---|
| AC resonance (GHz) | 5.15668 | 5.03556 | 5.27874 |
| swing at code 8 (mV) | 673.6 | 654.3 | 725 |
| swing at code 0 (mV) | 765.9 | 777 | 796.5 |
| swing at code 15 (mV) | 601.3 | 565.9 | 669.6 |
| tank capacitance (fF) | 941.86 | 987.18 | 899.27 |
| core, swing-averaged less small-signal (fF) | -31.791 | -39.142 | -21.538 |
| varactor (fF) | -3.462 | -4.227 | -3.155 |
| bank (fF) | 0.193 | 0.169 | 0.239 |
| buffer (fF) | -0.558 | -0.593 | -0.459 |
| capacitance term (%) | 1.8909 | 2.218 | 1.3852 |
| loaded Q, core left out | 7.68 | 7.44 | 7.87 |
| third harmonic over the in-phase fundamental, I3/I1 | 0.3542 | 0.3034 | 0.4969 |
| Groszkowski term (%) | -0.1237 | -0.0967 | -0.2304 |
| model (GHz) | 5.24768 | 5.14227 | 5.33953 |
| transient (GHz) | 5.24904 | 5.14578 | 5.34059 |
| model error at code 0 (%) | -0.0437 | -0.0387 | -0.028 |
| model error at code 8 (%) | -0.0258 | -0.0682 | -0.0198 |
| model error at code 15 (%) | -0.0248 | -0.0813 | -0.0289 |

The pairs hold less capacitance averaged over the swing than at the bias point,
so the oscillation runs above the AC resonance by 1.2 to 2.6 %. The Groszkowski
term lowers it again by 0.06 to 0.41 %, and it grows quickly with the swing once
the pairs reach triode, so it is largest at code 0 and at the fast corner. The
model lies within 0.08 % of the free-running transients at every code and
corner.

On the plain MOS card of the wake transients the model is held to the whole
macro's first window. The whole bench prints the model's unrounded count and
the count's bias, the counter's reading less the model's frequency times 40 ns.
The model stands 0.13 to 0.17 % above the first window's own frequency (0.27 to
0.36 count), inside the 0.2 % of DR-3, and the counter's quantization of the
window adds the rest of the bias, which is 0.10, -0.52 and -0.80 count at tt,
slow and fast. The count row holds with errors of 0, 1 and 1.

### 5.5 Phase noise

Phase noise is a Leeson estimate (python/impetus_lo/model/phase_noise.py) from
the tank's loaded Q, the swing and the noise densities that .noise gives at the
bias point, with three FM paths: the tune node, the varactor's gate bias and the
tail current. ngspice has no periodic noise analysis, so it is an estimate. It
takes the pairs as noisy over the whole period and counts their output
conductance as tank loss, so its loaded Q (about 5) is lower than the model's
(about 8, core left out), and both choices overstate the noise.

The core is current-limited, so the tail current's noise at 1 MHz moves the
swing, and the swing moves the frequency through the pairs' capacitance and the
Groszkowski shift (DR-32). The tail current's density comes from .noise, flicker
included, with every source from the bench's iref on. The model's slope is taken
between the tank's steady states at two tail currents, from driven runs of the
model's tank, and the bench measures the same slope on two free-running
transients of the tank, frequency from zero crossings over 40 ns, and prints
their ratio (DR-37, doc/notes/phase-noise-estimate.md). The operating point is
where the oscillation, not the AC resonance, is at 5.5 GHz (DR-39).

The tail copies its reference chain 60 times, so the tail's gate is fed from the
reference diode through tail_filter's 3.7 kHz low-pass (DR-35, DR-36). The
noise of the chain (about 280 to 300 pA/rtHz of tail current at nbias) falls to
a few pA/rtHz at ngate, and what remains is XM5's own noise and the filter
resistor's (doc/notes/tail-noise-fm.md). The noise bench checks that the
filter resistor and tail_bias's rppd show 4kT/R in .noise within 10 %. The
estimate at 1 MHz from 5.5 GHz and its sources are listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| code | 5 | 4 | 6 |
| vtune (V) | 0.5809 | 0.495 | 0.674 |
| loaded Q | 5.132 | 5.12 | 5.047 |
| swing (mV) | 718.6 | 725.4 | 749.6 |
| Kvco (MHz/V) | 415.15 | 425.93 | 408.33 |
| tank loss (%) | 9.96 | 9.92 | 8.39 |
| pairs (%) | 44.68 | 45.94 | 39.06 |
| tail (%) | 20.43 | 20.63 | 18.18 |
| tune node (%) | 0.81 | 4.03 | 0.34 |
| varactor gate bias (%) | 13.53 | 14.03 | 12.03 |
| tail current at 1 MHz (pA/rtHz) | 53.831 | 47.555 | 63.876 |
| swing per tail current (V/A) | 167.392 | 213.285 | 145.82 |
| frequency per swing (MHz/V) | -206.727 | -115.494 | -331.958 |
| tail FM term alone (dBc/Hz) | -117.61 | -121.64 | -113.21 |
| tail FM (%) | 10.58 | 5.46 | 22.01 |
| phase noise (dBc/Hz) | -107.85 | -109.01 | -106.63 |

The bench's check of the deciding term on the oscillation, its operating point
and the filter resistor's noise check are listed below (same run).

| Figure | tt | slow | fast |
|---|---|---|---|
| oscillation at the operating point (GHz) | 5.4985 | 5.4972 | 5.5001 |
| AC resonance there (GHz) | 5.3999 | 5.3706 | 5.4399 |
| tail current at nbias, 1 MHz (pA/rtHz) | 284.3 | 253.7 | 301.3 |
| tail current at the tail, 1 MHz (pA/rtHz) | 53.8 | 47.6 | 63.9 |
| tail needed for -104 dBc/Hz (pA/rtHz) | 205.0 | 303.4 | 139.7 |
| slope, free-running (GHz/A) | -34.668 | -25.937 | -46.538 |
| slope, model dV/dI x df/dV (GHz/A) | -34.605 | -24.633 | -48.406 |
| ratio (dB) | 0.02 | 0.45 | -0.34 |
| filter resistor (kohm) | 3206 | 4663 | 2101 |
| filter resistor .noise over 4kT/R | 1.0000 | 1.0001 | 1.0000 |

The tail current's noise at 1 MHz per source is listed below, as current in the
tail, at nbias (what the tail took from the reference before the filter) and at
ngate (with the filter). XM5's own noise is the same in both columns.

| Source | tt at nbias / ngate | slow at nbias / ngate | fast at nbias / ngate |
|---|---|---|---|
| M3, iref diode (tail_bias) | 56.7 / 0.6 | 33.6 / 0.4 | 68.8 / 0.8 |
| M5, NMOS mirror (tail_bias) | 43.4 / 0.1 | 29.6 / 0.1 | 51.1 / 0.3 |
| M6, PMOS diode (tail_bias) | 161.7 / 0.5 | 137.9 / 0.3 | 172.2 / 0.9 |
| M8, PMOS mirror (tail_bias) | 106.2 / 0.3 | 101.1 / 0.2 | 112.5 / 0.6 |
| R1, iref degeneration (tail_bias) | 78.1 / 0.9 | 50.1 / 0.6 | 88.0 / 1.0 |
| R2, M5 degeneration (tail_bias) | 60.5 / 0.2 | 50.5 / 0.1 | 65.5 / 0.4 |
| XM10, tail reference (vco_core) | 161.7 / 0.5 | 157.9 / 0.3 | 163.8 / 0.9 |
| XM5, the tail's own noise (vco_core) | 44.5 / 44.5 | 42.2 / 42.0 | 46.8 / 47.0 |
| R1, filter resistor (tail_filter) | 1.7 / 29.8 | 2.2 / 21.7 | 1.3 / 42.4 |
| sum | 284.3 / 53.8 | 253.7 / 47.6 | 301.3 / 63.9 |


### 5.6 Calibration and logic

The full calibration on transistors at tt (calibration bench, lo_cal as RTL in
d_cosim, the code lines driven by kit cells) tries codes 12, 10 and 9 from code 8
and rejects each, so it ends on code 8. done rises 1.454 us after en, and the
final frequency of 5.288 GHz lies 0.13 band steps from 5.3 GHz. After done the
analog blocks and the code drivers draw 9.11 mA, against 9.14 mA while
counting, because tune_hold's divider is off once vtune is handed over. lo_cal
itself, as kit cells with a clock tree of sg13g2_buf_8 in place of the flow's,
draws 0.038 mA after done (`make after-done`, a scratch run at tt of the tree
before the sign-off run) against 1.847 mA while counting (current bench),
because the clock gate stops the divided clock at done. The figure before the
gate was 0.714 mA after done, on a netlist without a clock tree. The
bench runs trap at 4 ps with KLU, which gave the same code sequence and done time
as 2.8 ps (doc/notes/calibration-step.md).

The search bench runs the RTL in Icarus against a divided clock that follows the
model's frequency at the code that the RTL drives, with en at 20 phases across
the ref_clk period. Its worst enable-to-done time is 1.463 us at every corner,
and its residual is 0.38, 0.22 and 0.57 band steps at tt, slow and fast.

The logic testbench (tests/logic/) searches the model's tables at the three
corners (tests/cases/model_table_*.txt, written by python/logic_tables.py) and
twelve made-up tables with steps of 60 to 170 MHz and targets on band edges,
each at 10 phases of en. It also covers no divided clock, short low pulses on
en, a divided clock starting 50 ns and 200 ns after en, a sweep of en across the
ref_clk period, the order of bank changes and each window's count against an
edge count of its own. Three cases watch every register of both domains for
3 us after done, one of them with the divided clock raised to 800 MHz as when
vtune moves the VCO up, and count the windows of the whole search. No register
toggles and four windows open. Three more cases count the toggles of the gated
divided clock for 3 us after done on the model tables of the three corners, with
the divided clock raised to 800 MHz, and then restart the search after a 10 ns
sleep. The clock does not toggle. No case fails, and the reset test finds no
unknown output after reset.

lo_cal passes the kit's OpenROAD flow (flow/run_flow.sh) with no routing
violation. Timed one corner at a time with a 5 % derate, the worst setup slack
is 0.116 ns (slow Liberty, 1.08 V) and the worst hold slack 0.117 ns
(fast Liberty) with the divided clock at 750 MHz and ref_clk at 50 MHz. The
750 MHz holds every window, because code 1, the highest code that any window
counts at, oscillates at 5.94 GHz at most (code1_ceiling, fast corner), and
nothing counts after done. The count is formed without an adder, because the
upper bits are snapshot with their pending toggle applied.

## 6 Typical curves

The curves below are drawn by python/plot_datasheet.py and
python/plot_calibration.py (`make plots`, `make calibration`) from the waveforms
and figures of the run named in section 5, with the search tables at slow from
the separate run named there.

The model's mid-supply frequency per code at the three corners is shown below
(search bench tables). The dashed line is 5.3 GHz.

![Frequency per code](datasheet_frequency.png)

The start-up envelope of the tank at code 8 is shown below (whole bench, 0.2 pF
on iref, from the whole runs named in section 5.1). en rises at 10 ns.

![Start-up envelope](datasheet_startup.png)

The wake of the tail filter at the slow and fast corners is shown below
(bias_timing bench, tank damped by 10 ohm): the tail current, ngate and nbias,
and the gates of the boost and of both switches. en rises at 15 ns, and the
first window opens about 85 ns after en.

![Tail filter at wake](datasheet_wake.png)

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
the inductor stays a lumped model outside the drawn core. Each cell passes its
own configuration with zero DRC errors in the kit's deck, an LVS match and one
row on a bench that holds the cell alone. The sizes are listed below.

| Cell | Size (um) | Row on its own bench |
|---|---|---|
| vco_core | 49 x 71 | core_capacitance at most 400 fF (bench core_alone) |
| cap_bank | 92 x 52 | lsb_step 23 to 35 fF (bench bank_alone) |
| varactor | 89 x 190 | varactor_range at least 54 fF (bench varactor_alone) |

The plots below are drawn by layout/plot.py from the GDS that `make layout`
writes.

![vco_core](layout_vco_core.png)
![cap_bank](layout_cap_bank.png)
![varactor](layout_varactor.png)

## 8 Design review in brief

The plan, the first transistor cut, the built macro and its repairs were reviewed for faults. The full record,
with each failing case and its fix, is doc/design_review.rst. Its findings and
the rows or benches that cover them are summarised below.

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
| DR-28 | divided-clock counter toggling after done | no window after the fourth, divided-clock registers held after done | logic_bench (toggles after done), current after done |
| DR-29 | Groszkowski term 3 to 7 times too small, one swing for every code | harmonics over the in-phase fundamental, each code at its own swing | model_agreement, count (bias printed) |
| DR-30 | whole bench's first window off by one period at fast | window taken from lo_cal's first code change | whole (window drift) |
| DR-31 | ceiling and divider top judged on the AC resonance | bank trim 140 fF a side, rows on the oscillation | code1_ceiling, top_frequency, prescaler_high, chain_ratio |
| DR-32 | tail noise at the offset left out of the estimate | tail FM term; circuit not mended yet | phase_noise (pending) |
| DR-33 | block benches on an ideal bias current | tail_bias from the bench's iref | buffer_swing, prescaler rows |
| DR-34 | crossings record never committed | doc/crossings.md from make crossings | doc/crossings.md |
| DR-35 | tail copies its reference chain's noise 60 times, phase_noise missed | tail gate fed through a 3.7 kHz low-pass (tail_filter) | phase_noise, phase_noise_margin, inductor fault |
| DR-36 | a filter inside the reference's own loop filters nothing | XM10's gate on nbias inside the redrawn vco_core | vco_core configuration, noise bench's tail sources, bias_loops |
| DR-37 | deciding term checked only on the model's driven runs | slope per ampere measured on free-running runs beside the model's | noise bench (ktail_ratio_db) |
| DR-38 | needed tail densities in the notes miscomputed | taken from the bench's terms | doc/notes/tail-noise-fm.md |
| DR-39 | noise taken at the AC resonance, 1 to 2 % below the oscillation | operating point where the oscillation is 5.5 GHz | noise bench (osc_ghz) |
| DR-40 | divided clock runs on every clock pin after done | kit clock gate sg13g2_lgcp_1 at done | logic_bench, flow rows, make after-done |
| DR-41 | buffer swing follows rppd, misses at two crossings | gate bias from a replica of the pair, 500 ohm loads | buffer_swing, buffer_swing_crossings |
| DR-42 | long benches start late in CI | benches listed longest first | README section 4 |
| DR-43 | tune switch weak at mid-supply at slow | switch widened to 64 um a side | noise bench's tune term |
| DR-44 | one switch cannot both slew the filter and open cleanly | wide switch at wake, small switch with dummies until done | done_step, count |
| DR-45 | boost through the replica overcharges the filter | boost into ten copies of XM10 beside the replica | tail_peak |
| DR-46 | short sleep gives a short boost | timers emptied as en falls | startup_pulse, bias_timing |
| DR-47 | filter resistor's noise too high at fast | 3.2 Mohm and 13.5 pF | noise bench's filter source |
| DR-48 | leakage into the tail gate checked at 85 C only | whole gate current times R at every corner | gate_leakage |
| DR-49 | iref's line, emptied in sleep, recharges after the boost | at most 0.2 pF on iref | iref_line, startup |

## 9 Rows out of reach and open rows

Two project rows are missed after three recorded attempts each. Both hold
budgets of the plan that the specification's own rows do not need, because the
start-up and the first count that they serve are met at every corner. Each
attempt is recorded in doc/out_of_reach/ (the change, its figure and its run),
and the third record of each row gives the analysis that shows why this design
cannot meet it. Both rows stay in signoff/pending with their best figures, which
are listed below from the run of section 5.

| Row | Limit | tt | slow | fast | Why it is out of reach |
|---|---|---|---|---|---|
| tail_on | 3 ns max | 11.28 ns | 21.61 ns | 9.76 ns | The tail's reference sits under a replica of the pair and waits for the tank common mode, which settles through the PMOS shift divider, and the tail now also waits for the filter's boost (8.14, 19.0 and 8.28 ns without the filter). A 300 uA diode on its own gate node reached 4.5 ns but gave a tail current spread of 2.4 to 4.3 mA (doc/out_of_reach/tail_on_3.md). Start-up stays within its 20 ns at every corner. |
| hold_settle | 10 ns max | 53.0 ns | 53.0 ns | 53.0 ns | The varactor's gate bias falls from vdd to vdd/3 after en with a time constant near 25 ns and couples through the gate-to-well capacitance into vctrl. Even an ideal 100 ohm source would need 23 ns (doc/out_of_reach/hold_settle_3.md). The count row, whose first window is counted while vctrl settles, is met at every corner, and the first window's two halves differ by 0.03 count or less. |

With the tail filter the tail reaches 90 % 1.5 to 3 ns later than without it,
and start-up still holds its 20 ns at every corner (19.0 ns at slow with 0.2 pF
on iref).

The stretch goals are missed where the table in section 5.2 says so.
startup_stretch (10 ns) is missed at every corner (14.2, 19.0 and 12.9 ns at
tt, slow and fast with 0.2 pF on iref). phase_noise_stretch (-110 dBc/Hz) is missed at every
corner with the phase_noise row.
