.. ----------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

=====================================
impetus-lo design review record
=====================================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below names the case that fails, its
severity, the fix that the plan or the design took, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Sleep at tt, 85 C, ref_clk running: a synchroniser and a clock gate
       clocked at 50 MHz draw about 2.5 uA from their clock pins alone.
     - fatal
     - ref_clk enters lo_cal through one AND gate with en, and both
       synchronisers are held clear while en is low.
     - sleep_current row (bench current, logic as kit cells, 85 C)
   * - DR-2
     - The first window's count is registered after 340 ns, so a bench that
       stops there has no count.
     - serious
     - The whole bench runs 420 ns after en.
     - count row (bench whole)
   * - DR-3
     - One count is 0.47 %, while large-signal terms and gear at T/40 move the
       transient frequency by up to 1 %.
     - serious
     - trap at T/60 in every oscillating bench. The Groszkowski and
       swing-averaged terms belong to the model.
     - count row; bench step_check (T/60 against T/120); model_agreement
       row (bench agreement)
   * - DR-4
     - The svaricap's C ratio near 1.45 gives 18 fF of range from 40 fF, less
       than one 27 fF step.
     - fatal
     - Two Nx = 10 svaricap cells, AC-coupled through 2.4 pF MIMs, give two
       steps of range.
     - band_overlap rows (bench tuning, with mismatch); bench varactor_cv
   * - DR-5
     - Pairs at gm/Id 15 to 18 hold up to 440 fF, so code 0 cannot reach
       5.95 GHz.
     - fatal
     - L = 1.0 nH, 80 um NMOS and 120 um PMOS pairs at 3 mA.
     - cover_high row (bench tuning); core_capacitance row (bench vco)
   * - DR-6
     - With vdd/2 on the flat top of the C-V curve, the loop cannot reach
       5.3 GHz downward after a search.
     - serious
     - Target 211, and the varactor gates are biased at vdd/3 so that
       vdd/2 on the well lies on the slope.
     - reach_up and reach_down rows (bench tuning)
   * - DR-7
     - At ss, 1.08 V, -40 C both gate drops need 1.05 to 1.2 V against the
       0.93 V above a 150 mV tail.
     - fatal, confirmed
     - A first DC sweep at the slow corner (80 um NMOS, 160 um PMOS at
       1.5 mA) measured 0.65 V plus 0.69 V. The
       PMOS pair is AC-coupled and biased from the sensed tank common mode
       less a shift, so the PMOS needs only its saturation voltage.
     - tail_headroom row (bench vco, slow corner)
   * - DR-8
     - A 1 pF mirror gate charged by 50 uA takes 11 ns, after the kick has
       decayed.
     - serious
     - The tail gate has its own diode fed 300 uA in place of a boost pulse.
       In the sign-off run of commit f2b18d6 the bias_timing bench measured
       4.5 ns to 90 % of the tail current at tt (5.6 ns slow), so the 3 ns
       budget is still missed, while start-up stayed at 7.7 ns at tt.
     - startup rows (bench whole); tail_on row (bench bias_timing), pending
   * - DR-9
     - No divided clock leaves done rising on code 8, and a 10 ns en pulse
       can be missed.
     - serious
     - en clears both domains asynchronously with synchronised release, and
       done waits for the divided-clock domain's fourth decision.
     - logic_bench row (bench logic), cases "no divided clock" and
       "restart"; search_time row (bench search)
   * - DR-10
     - A synchronous 9-bit increment misses 750 MHz at the slow corner.
     - serious
     - A 2-bit full-rate counter with the upper bits on its registered carry.
     - flow_setup row (bench flow)
   * - DR-11
     - The 1.6 us calibration transient at gear T/120 takes 30 to 45 minutes,
       and faults on it rerun every corner.
     - serious
     - trap at T/60, the calibration bench listed first, faults aimed at the
       tuning bench.
     - CI wall time in the README
   * - DR-12
     - A newly set bit conducts only after its nodes discharge, so the bank
       passes through code 0 on 8 to 4.
     - minor
     - lo_cal closes a new bit before it opens the old one.
     - logic_bench row, case "code order"; bench bank_step (fast corner)
   * - DR-13
     - A rejected trial biases the next count low by up to 0.16, so the
       residual can reach 1.05 steps.
     - minor
     - Target 211.
     - logic_bench row, band-edge tables; search_residual row (bench search)

2 Second review of the plan
===========================

A second reading of the plan raised two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-14
     - At 85 C in sleep the TSPC stages keep a node whose pull-up and pull-down
       are both off, which drifts to mid-supply and draws tens of uA in the
       next gate.
     - serious
     - en forces the cml2cmos output low through a NAND and forces every
       TSPC node to a rail. The same sleep run found the VCO tail and the
       buffer tail leaking 2.8 uA, so the PMOS pair now has a supply header
       and the buffer's pair gates fall to vss in sleep. Sleep current is
       taken from a transient that starts in the settled sleep state.
     - bench divider (sleep from both divider states, 85 C); sleep_current row
       (bench current)
   * - DR-15
     - iref arriving 100 ns after en at the fast corner makes the first
       window read low, and the search ends two steps off with done high.
     - serious
     - iref must settle 10 ns before en rises and may stay until after en
       falls. tail_bias sinks iref to vss while en is low.
     - benches whole, calibration and current apply this sequence

3 Review after the first transistor cut
=======================================

The first cut was read again from its schematics, benches and waveforms and
run at crossings of the specification's ranges. The findings and the repairs
that this release makes are listed below. Figures named "vco bench" and
"tuning bench" come from ``signoff sim`` runs of those benches on the extracted
core at commit 26b0194. The figures of DR-22 to DR-24 and DR-27 are those of
the sign-off run listed in doc/datasheet.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-16
     - ff, 85 C, 1.08 V: a fixed PMOS gate shift of 0.37 to 0.44 V leaves the
       PMOS pair at Vsd 0.19 V against Vdsat 0.26 V, and the swing clips at
       484 mV.
     - serious
     - The shift is 0.89 of the Vsg of a wide PMOS diode (M13, its own well)
       plus a small sense drop, so it follows the PMOS threshold: 0.47 V at
       slow, 0.25 V at ff, 85 C, 1.08 V. The pair's Vsd then stays at 0.25 to
       0.29 V at every corner and crossing.
     - vco_swing and vco_swing_low_supply rows (bench whole, fast corner at
       1.08 V); vco bench; crossings run (doc/crossings.md)
   * - DR-17
     - The tail gives 2.40, 3.38 and 4.31 mA at slow, tt and fast, because
       the 300 uA diode works at another Vds than the tail and the PMOS copy
       of iref runs at another Vds than its diode.
     - serious
     - The tail's reference transistor (1:12) sits in vco_core under a
       replica of the pair whose gates are on the tank, so it works at the
       tail's own Vds. The iref mirror is degenerated and the PMOS mirror is
       1 um long. The vco bench gives 2.76, 3.00 and 3.43 mA at slow, tt and
       fast. The buffer bench prints the buffer's supply current (buffer_ma).
     - tail_current row (2.6 to 3.5 mA, every corner, bench vco)
   * - DR-18
     - The tank common mode, the sensing resistors, the shift and the PMOS
       gates form a loop that nothing shows stable. The new tail reference
       forms a second one.
     - serious
     - Both loops leave vco_core (gbias to gset, nbias to ngate) and are
       closed one level up, so a bench can break them. The general feedback
       theorem (voltage and current injection, two AC runs) gives the loop
       gain at the bias point, with the tank at code 8 and every load.
     - cm_loop_margin row (slow and fast) and tail_loop_margin row (every
       corner), bench bias_loops
   * - DR-19
     - The gate-bias divider of the varactor reaches the gates unfiltered,
       about -116 dBc/Hz at 1 MHz on its own at tt.
     - serious
     - The divider tap is filtered by 1 Mohm of rhigh and 9.6 pF. The common
       mode of the gates still carries the thermal noise of the two 2 kohm
       gate resistors, which no filter ahead of them removes. The gate_noise
       bench prints the common-mode noise at the gates at 1 MHz (6.5 nV per
       root hertz at tt) for the phase-noise model.
     - bench gate_noise; phase_noise row (bench noise, which prints the
       gate path's share)
   * - DR-20
     - Code 1 reaches 6.106 GHz at the fast corner, a 763 MHz counter clock,
       and code 0 6.47 GHz, above what the prescaler bench tried.
     - serious
     - After extraction code 1 at mid-supply is 5.97 GHz at fast (tuning
       bench), with the trim MIM unchanged, and cover_high holds at slow. The
       prescaler bench divides 4.5 GHz and 6.3 GHz, the most that the
       extracted VCO reaches, and counts edges.
     - code1_ceiling row (fast, bench tuning); prescaler_low and
       prescaler_high rows
   * - DR-21
     - A slow gate-bias filter starts from 0 V after sleep and leaves the
       first window about 2 counts high.
     - serious
     - The filter is bypassed while hold is high, which covers every window,
       and the divider is four times stiffer. The whole bench prints the
       frequency over the two halves of the first window.
     - count row; window_drift_counts printed by bench whole
   * - DR-22
     - The next window started on the reference edge of the code change, so
       its first 15 ns ran at the old or the make-before-break code: up to
       2.5 counts of bias and a residual of 1.04 steps with 113 MHz steps.
     - serious
     - Each window is 16 reference periods high and is followed by one guard
       period, in which the code changes and nothing is counted. The
       divided-clock domain restarts its counter on the window's rise and
       snapshots it on the fall.
     - logic_bench row (made-up tables with 60 to 170 MHz steps and codes on
       band edges, the count against the bench's own edge count);
       search_residual row
   * - DR-23
     - A divided clock that starts more than about 30 ns after en gave a short
       first window and a wrong code with done high.
     - serious
     - The divided-clock domain reports that its clock runs (a flop set after
       its reset synchroniser), and the window timer starts only once that
       report has passed a two-flop synchroniser in the reference domain.
     - logic_bench row (divided clock starting 50 ns and 200 ns after en)
   * - DR-24
     - With the clock-running report synchronised in the reference domain's
       reset, done rose 1.48 to 1.50 us after en at the worst ref_clk phase.
     - serious
     - The report's synchroniser is cleared by en itself, so it runs during
       the enable synchroniser's two periods and adds none. The whole bench
       runs 460 ns and takes the first window from the fourth reference edge
       after en.
     - search_time row (en swept across the ref_clk period at every corner);
       logic_bench row; calibration_time row; count row
   * - DR-25
     - The divider bench fed cml2cmos at a made-up common mode, and the
       prescaler rows accepted a ratio of 2.005.
     - minor
     - The divider and chain benches drive the real lo_buffer and div_cml
       from a tank stand-in, and every ratio counts edges between output
       edges, so it reads exactly 2, 4 or 8 or shows the slip.
     - divider_ratio, chain_ratio and chain_ratio_mismatch rows; prescaler
       rows
   * - DR-26
     - The 5 GHz devices left rfmode at 0, so the kit's gate resistance and
       NQS network were off.
     - minor
     - rfmode = 1 on both pairs, the bank switches and the buffer pair. The
       extracted netlists keep it (layout/extract.py). With the RF card on
       the buffer pair, div_cml first divided 4.5 GHz by 1.875 at the fast
       corner (prescaler bench in the clean-clone run of commit b4364ed);
       its loads were raised from 500 to 655 ohm so that its latches leave
       the balanced state (doc/notes/crossings-divider.md). The wake transients
       (whole, calibration, current) run the plain card, because the RF card
       made them too long for CI; their resonance uses the same card, which
       runs 2.0 % fast at code 8 (doc/notes/rf-card-transient-runtime.md).
     - vco, tuning, bias_loops and gate_noise benches
   * - DR-27
     - The first-cut transients ran 0.5 to 0.95 % above the AC resonance, so
       the Groszkowski term, which lowers the frequency, would widen the
       count gap.
     - serious
     - The model (python/impetus_lo/model/frequency.py) adds the
       swing-averaged capacitance of every block, from runs that drive the
       blocks with the corner's swing through a floating source in place of
       the inductor, and the Groszkowski shift from the loaded Q and the core
       current's harmonics. The swing is the amplitude at which the blocks'
       in-phase current cancels the inductor's loss. In the clean-clone run
       of commit 061e083 (bench agreement, codes 0, 8 and 15 at every corner)
       the capacitance term is +1.15 to +2.76 % (the core loses 20 to 39 fF
       at the swing) and the Groszkowski term -0.01 to -0.06 %.
     - model_agreement row (bench agreement, codes 0, 8 and 15 at every
       corner); count row (bench whole)

4 Review of the built macro
===========================

The built macro was reviewed by a clean-clone run of its CI, by reading its
model, benches, schematics and layout scripts, by the tank waveforms of the
whole bench at three corners and by a directed check of lo_cal against an
independent model of the search. The repairs of this release are listed below.
Figures are those of the clean-clone run of commit 61aef52 that
doc/datasheet.md names, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-28
     - After the fourth window's guard period the reference domain opened a
       fifth window, and the divided-clock counter then toggled at VCO/8 for
       as long as the macro ran, beside the LO and above the 750 MHz it was
       closed at once vtune moves the VCO up.
     - serious
     - No window opens after the fourth, and the divided-clock domain holds
       every register once the search has finished, so nothing in lo_cal
       toggles after done but the synchronisers that en clears.
     - logic_bench (three cases count the toggles of every register for 3 us
       after done, none allowed: 0 in the sign-off run); the calibration bench
       prints the analog current after done (8.93 mA at tt against 8.96 mA
       while counting), and make after-done gives lo_cal's own on kit cells,
       0.714 mA against 0.787 mA while counting (the divided clock on the
       clock pins, no register toggling; a clock gate at done is not built)
   * - DR-29
     - The Groszkowski term divided the core current's harmonics by its whole
       fundamental, whose capacitive part is 1.5 to 2.4 times its in-phase
       part, so the term came out 3 to 7 times too small. Every code was
       modelled at code 8's swing.
     - serious
     - The harmonics are divided by the fundamental in phase with the tank
       voltage, the part that supplies the tank's loss. Each code is driven
       at its own swing, found from driven trials at that code.
     - tests/test_model_frequency.py (a fundamental three times as much in
       quadrature as in phase); count row with the model's unrounded count
       and the count's bias printed (bias 0.10, -0.52 and -0.80 count, the
       model 0.13 to 0.17 % above the window's own frequency, errors 0, 1
       and 1); model_agreement at codes 0, 8 and 15 (0.04, 0.07 and 0.05 %
       at tt, slow and fast, 0.64 % before at fast)
   * - DR-30
     - The whole bench placed the first window on the fourth reference edge
       after en. At the fast corner the window opens one period earlier, so
       the bench's second half straddled the code change and the printed
       window drift of 0.52 count was an artefact.
     - minor
     - The bench takes the first window from lo_cal's own first code change:
       the window ends on the last ref_clk edge before it and is 16 periods
       long.
     - whole bench at every corner (the window opens at 63 ns at fast and
       83 ns at tt and slow; drift 0.03 count or less)
   * - DR-31
     - code1_ceiling and the divider benches' top frequency were judged on the
       AC resonance. As oscillations, code 1 at mid-supply ran at 6.03 GHz at
       the fast corner (the model of this release, before the retrim), over
       the 6.0 GHz that a 750 MHz counter allows, and code 0 at vdd - 0.2 V
       at 6.34 GHz, over the 6.3 GHz the divider benches tried.
     - serious
     - The bank's fixed trim grows from 95 to 140 fF a side (9.6 um MIM).
       code1_ceiling takes the model's large-signal frequency (RF card), and
       the new row top_frequency holds code 0 at vdd - 0.2 V at least 3 %
       under the 6.6 GHz that the prescaler, divider and chain benches try
       (doc/notes/dr-31-divider-top.md).
     - code1_ceiling (5.942 GHz at fast) and top_frequency (6.239 GHz at
       fast), bench search; prescaler_high, divider_ratio, chain_ratio,
       chain_ratio_mismatch at 6.6 GHz; cover_high at the slow corner
       (6.016 GHz)
   * - DR-32
     - The phase-noise estimate left out the tail current's noise at the
       offset, which moves the swing of the current-limited core and through
       the swing the frequency.
     - serious
     - A third FM term: the tail current's density at 1 MHz from .noise
       (flicker included, from the bench's iref on) times the swing's and the
       frequency's slopes between the tank's steady states at two tail
       currents. With it the estimate misses -104 dBc/Hz at every corner, and
       the circuit is not mended in this release (doc/notes/tail-noise-fm.md).
     - noise bench (tail_fm_dbc and its share at every corner); phase_noise
       row at -100.9, -103.4 and -99.3 dBc/Hz, listed in signoff/pending
   * - DR-33
     - The buffer and prescaler benches biased their block with an ideal
       50 uA current instead of tail_bias.
     - minor
     - Every LO-path bench biases its blocks through tail_bias from the
       bench's 50 uA iref, as the macro does (doc/notes/dr-33-block-bias.md).
       tail_bias gives lo_buffer 42.6 uA at the slow corner and 85 C, so
       buffer_swing now holds by about 10 mV there.
     - buffer_swing, prescaler, divider and chain rows
   * - DR-34
     - The README and the datasheet named a record of the crossings that was
       never committed.
     - serious
     - ``make crossings`` runs on the final cells, and doc/crossings.md is
       committed with its generator and commit.
     - doc/crossings.md (commit c6b6456); buffer_swing at ff and ss, 1.08 V,
       85 C listed in signoff/pending

5 Review of the repairs
=======================

The repairs of Section 4 were reviewed by a clean-clone run of CI (commit
4aaa40a), by reading the model, the noise bench and its notes and the
netlists of tail_bias, vco_core and lo_cal, and by free-running transients of
the extracted tank at tt and fast with iref at 49, 50 and 51 uA. The mend of
DR-35 was read once more for faults at limits and mode changes before it was
built (DR-44 to DR-48). The fixes below are built in this release. Figures
are those of the clean-clone run of commit 2443916 that doc/datasheet.md
names, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-35
     - With the tail FM path in the estimate, phase_noise missed at every
       corner (-101.4, -103.7 and -99.4 dBc/Hz at tt, slow and fast), because
       the tail copied its reference chain 60 times: about 300 pA/rtHz on
       the 3 mA tail at 1 MHz, mostly XM10's flicker noise.
     - serious
     - The tail XM5 takes its gate from the reference diode through a
       low-pass in the new leaf cell tail_filter: R1 (rhigh, 3.2 Mohm at
       tt) and C1 (cap_cmim, 13.5 pF), a corner near 3.7 kHz. At wake a boost
       from iref and a wide switch slew C1 (doc/notes/tail-filter-wake.md).
     - phase_noise and phase_noise_margin (-107.85, -109.01 and -106.63
       dBc/Hz at tt, slow and fast); noise bench's tail sources (53.8, 47.6
       and 63.9 pA/rtHz at the tail against 284, 254 and 301 at nbias);
       startup, count, tail_current, tail_headroom, tail_loop_margin and
       filter_loop_gain; inductor fault
   * - DR-36
     - A filter between nbias and ngate as they were wired would have sat
       inside the reference's own loop (XM10's gate was ngate) and filtered
       nothing within that loop's bandwidth.
     - serious
     - XM10's gate moves onto nbias inside vco_core, which is redrawn (its
       gate rail is cut over the inner dummies, bridged on metal3, and
       XM10's piece runs up to nbias on metal4). The reference is a plain
       diode, and the filter feeds XM5 alone.
     - vco_core configuration (DRC, LVS); noise bench's tail sources (XM10
       0.5 pA/rtHz at ngate against 162 at nbias at tt); bias_loops: the
       loop through the filter at most -21 dB (filter_loop_gain) and no
       overshoot of the diode's step (tail_loop_margin)
   * - DR-37
     - The term that decided the row came only from the model's driven runs,
       and two runs of one tree differed by 0.5 dB at tt.
     - moderate
     - The noise bench measures the frequency slope per ampere of tail
       current on free-running runs of the tank at two tail currents and
       prints it beside the model's product, with their ratio in dB, and
       takes the slopes from enough points to repeat.
     - noise bench and tail_slope_agreement (ratio 0.02, 0.45 and -0.34 dB
       at tt, slow and fast; two runs at tt gave -107.86 and -107.85
       dBc/Hz)
   * - DR-38
     - The notes gave the tail densities needed for the row as 197, 249 and
       133 pA/rtHz against their own tables' 183, 243 and 146.
     - minor
     - The targets are taken from the bench's terms.
     - doc/notes/tail-noise-fm.md
   * - DR-39
     - The noise bench tuned to 5.5 GHz on the AC resonance, where the tank
       oscillates 1 to 2 % higher.
     - minor
     - The bench tunes to where the oscillation is at 5.5 GHz and prints
       that frequency.
     - noise bench (osc_ghz 5.4985, 5.4972 and 5.5001 GHz)
   * - DR-40
     - After done no register of lo_cal toggled, but its divided clock still
       ran on every clock pin of its domain (0.71 mA at tt).
     - moderate
     - The divided clock is gated at done by the kit's sg13g2_lgcp_1,
       enabled by the domain's own finished register and opened again by
       en. The divider chain keeps running after done, to give div8 to the
       loop that follows (doc/notes/lo_cal-clock-gate.md).
     - logic_bench gated-clock cases (no toggle in 3 us after done on the
       three corners' model tables); flow; make after-done (lo_cal 0.038 mA
       after done against 0.714 mA before, scratch run at tt)
   * - DR-41
     - buffer_swing missed at two crossings (395.3 mV at ss with bcs
       passives, 391.5 mV at ff, 85 C, 1.08 V), because the CML swing is a
       current times an rppd load.
     - moderate
     - The pair's gate bias comes from a diode-connected copy of the pair
       (the pair's own Vgs plus about 0.1 V) instead of 0.95 vdd, and the
       loads go from 346 to 500 ohm (doc/notes/lo_buffer-swing.md).
     - buffer_swing (440.4 mV at slow, 85 C); buffer_swing_crossings at
       ss_bcs and ff_hot_low (448.1 and 444.5 mV, doc/crossings.md)
   * - DR-42
     - CI took 45.4 to 57.9 minutes, and the long benches started late.
     - minor
     - The benches are listed longest first, and the README gives each
       bench's start, end and CPU minutes.
     - README, section 4 (86.7 minutes on 8 cores, over the 45 aimed at;
       left open)
   * - DR-43
     - At slow, tune_hold's switch passed mid-supply with little overdrive,
       so the tune path was 21 % of the estimate.
     - moderate
     - tune_hold's switch goes from 16 and 32 um to 64 and 64 um, because
       the kit has no lower-threshold thin-oxide device
       (doc/notes/tune_hold-switch-noise.md).
     - noise bench's tune term at slow (4.03 % of the estimate against
       21.4 % before)
   * - DR-44
     - One switch across the filter resistor cannot both slew the capacitor
       and open cleanly.
     - serious
     - A wide switch (80u) slews C1 with the boost and opens 20 to 45 ns
       after en. A small switch (16u) with half-size dummies stays closed
       until done and opens at done.
     - done_step (0.063, 0.067 and 0.030 % at tt, slow and fast); whole
       (count)
   * - DR-45
     - A boost through the replica pair would push XM10 into triode and the
       tail past 3.5 mA.
     - serious
     - The boost is 20 times a copy of the iref diode (about 2 mA) into
       nbias, where ten copies of XM10 beside the replica, switched at their
       drains, take most of it. Its share is set so that nbias stays under
       the diode voltage at the fast corner.
     - tail_peak (3.015, 3.035 and 3.407 mA through both wakes)
   * - DR-46
     - en low for 5 to 20 ns during or after the search: a one-shot that
       re-arms through its own RC gives a short boost.
     - serious
     - Both timers are emptied by a 2u NMOS as soon as en falls.
     - startup_pulse at slow (16.8 ns against 19.0 ns at the first wake,
       0.2 pF on iref, whole runs of commit c9d02c2);
       bias_timing's tail_on_pulse_ns
   * - DR-47
     - With 0.65 Mohm at fast and 13.5 pF the resistor's noise would be
       about 82 pA/rtHz of tail current.
     - moderate
     - R1 is 3.2 Mohm at tt and 2.1 Mohm at fast with 13.5 pF, C times
       root R 1.5 times that of 1 Mohm and 15 pF at fast.
     - noise bench: the filter resistor shows 4kT/R within 0.01 % in
       .noise and puts 42.4 pA/rtHz on the tail at fast
   * - DR-48
     - The leakage check took XM5's gate current times R at 85 C only.
     - minor
     - The vco bench prints the whole current into the tail gate times R1
       as a shift of the tail at every corner. A single short sleep clamp
       leaked 1.7 nA at fast, so the clamp is a stack of two.
     - gate_leakage (0.41, 0.38 and -0.05 % at tt, slow and fast)
   * - DR-49
     - A large capacitance on iref: the pin, emptied in sleep, recharges
       after the boost ends and start-up is late.
     - serious
     - iref's source and line: at most 0.2 pF.
     - whole bench at 0.2 pF; iref_line, startup rows
