# Phase-noise estimate

## 1 Method

The phase_noise row is judged on a Leeson estimate, because ngspice has no
periodic noise analysis. The noise bench (benches/noise.py) takes stationary
densities from .noise at the bias point of the extracted tank and feeds them to
the Leeson function of python/impetus_lo/model/phase_noise.py. It prints a line
that says so with its figures.

The tank is that of benches/circuit/tank_ac.cir, except that vctrl is driven
through tune_hold (hold low) as in the macro. The loop filter is an ideal
source, because its own noise belongs to the loop. The tail is wired as in the
macro after done: tail_bias drives nbias, tail_filter (hold low) feeds ngate,
and vco_core takes both. These lines stand once in the bench, and the bench
stops if the model's tank (frequency.py) wires the tail otherwise. The pairs
and bank switches run the kit's RF card.

### 1.1 Operating point

The row names a carrier of 5.5 GHz, and the tank oscillates 1 to 2 % above
its AC resonance (swing-averaged capacitance and Groszkowski shift). The bench
takes the code whose mid-supply resonance lies nearest 5.5 GHz and runs it
free at mid-supply for 15 ns from a 0.1 pC kick. The frequency over 10 to
15 ns over the AC resonance gives the ratio of the two. The code and tuning
voltage are then chosen so that the AC resonance is 5.5 GHz over that ratio,
on a tuning curve run from 0.2 V to vdd - 0.2 V in 50 mV steps. Kvco is the
slope of that curve. The oscillation at the operating point (osc_ghz) must lie
within 0.2 % of 5.5 GHz, and it is the carrier of the estimate. The AC
resonance (ac_ghz) and the model's frequency (model_ghz) are printed beside it.

### 1.2 Free-running runs

Two kicked runs at the operating point, with 20 uA drawn from and fed into
nbias, take the tail about 7.5 % below and above its current. Each starts
from its own operating point, so the filter capacitor starts charged. They
use trap with a maximum step of a sixtieth of the period and KLU. The
frequency is taken from the rising zero crossings of the differential tank
voltage over 15 to 55 ns, and over each half of that span. The bench stops if
the halves of either run differ by more than 5 % of the frequency step between
the runs. The swing of the estimate is the mean of the two runs' peak
differential swings over the same span.

### 1.3 Terms

The terms of the estimate are listed below. Each current is a differential
current in parallel with the tank, and fm is the 1 MHz offset.

| Term | Density | Conversion |
|---|---|---|
| tank | 4kT/Rp, with Rp = Q 2 pi f0 L from the loaded Q | Leeson |
| pairs | every noise source of the four pair devices, as short-circuit current at f0 with both tank lines at AC ground | Leeson |
| tail | current of the tail device into the tank lines at 2 f0 | 64/(9 pi^2) of it, then Leeson |
| tune | vctrl at fm | Kvco^2 v^2 / (2 fm^2) |
| gate | common mode of the varactor gates at fm | Kgate^2 v^2 / (2 fm^2) |
| tail_fm | tail current at fm | Ktail^2 i^2 / (2 fm^2), Ktail = dV/dI df/dV |

The loaded Q comes from the real part of the tank admittance at the AC
resonance, with f0 the oscillation frequency. The pairs' negative conductance
at the bias point (gm/2 of the NMOS pair, and gm/2 of the PMOS pair times the
coupling from the tank to its gate) is added back. Kgate is measured by
raising the filtered gate bias by about 25 mV with a 20 nA current.

The tail factor holds for hard switching. The square wave's fundamental and
third harmonic fold the tail noise at 2 f0 onto correlated sidebands, whose
phase part is 16/(9 pi^2) of the tail density for one pair. Both pairs of the
complementary core carry the tail current, which doubles the amplitude.

### 1.4 Tail FM

The core is current-limited, so the tail current's noise at fm moves the
swing, and the swing moves the frequency through the swing-averaged
capacitance and the Groszkowski shift. The tail current density is the tail's
gm times the whole noise at its gate (ngate, tank lines free) together with
the tail's own drain noise as it reaches the tank lines (tank lines at AC
ground). It holds every source from the bench's 50 uA iref on, with its
flicker noise as .noise gives it at 1 MHz. The bench lists each instance that
puts 10 pA/rtHz or more into the tail, at ngate and at nbias (the filter's
input), together with XM5's own noise and the filter resistor.

Both slopes come from driven runs of the model's tank at the operating point,
at the two tail currents of the free-running runs. Each tail current is
driven at 3 % below and above its own free-running swing. The net in-phase
conductance G and the model frequency are taken at both amplitudes, and the
describing-function swing is where the line through G crosses zero, with the
frequency on its line there. dV/dI and df/dI are fitted over the tail
currents, and df/dV is their ratio. A noise current at 1 MHz moves the
oscillator slowly from one steady state to the next, so the slope of the
frequency at a fixed tail current, which describes a tank driven past its own
swing, is not used.

The product is checked on the oscillation. The slope of the free-running
frequency over the two tail currents (ktail_osc_ghz_per_a) is printed beside
the model's product (ktail_model_ghz_per_a) with their ratio in dB, which the
row tail_slope_agreement holds within 1.5 dB. The bench first stopped on a
larger ratio. The planted inductor fault (Q 3.3) gave 1.58 dB at slow in the
clean-clone run of commit 2443916, so its estimate never reached the
phase_noise row there and the fault was not counted as caught. The ratio is a
row now, and the faulted estimate is judged like any other.

## 2 Results

The figures below come from the noise bench on the tree with tail_filter
(signoff sim at tt, slow and fast). vco_core, cap_bank and varactor were
simulated from their extracted netlists, and the other blocks from their
schematics.

The operating point and the free-running runs are listed first. The
frequency of each run is given over its whole span and over each half.

| Figure | tt | slow | fast |
|---|---|---|---|
| code | 5 | 4 | 6 |
| vtune (V) | 0.581 | 0.495 | 0.674 |
| oscillation over AC resonance, ratio run | 1.0185 | 1.0241 | 1.0110 |
| AC resonance (GHz) | 5.3999 | 5.3706 | 5.4399 |
| oscillation, osc_ghz (GHz) | 5.4984 | 5.4972 | 5.5001 |
| model frequency (GHz) | 5.4969 | 5.4950 | 5.4996 |
| tail, 20 uA out of nbias (mA) | 2.757 | 2.512 | 3.212 |
| tail, 20 uA into nbias (mA) | 3.214 | 2.980 | 3.659 |
| first run, whole span (GHz) | 5.506359 | 5.503333 | 5.510491 |
| first run, halves (GHz) | 5.506352, 5.506368 | 5.503377, 5.503290 | 5.510477, 5.510504 |
| second run, whole span (GHz) | 5.490515 | 5.491142 | 5.489721 |
| second run, halves (GHz) | 5.490515, 5.490518 | 5.491206, 5.491079 | 5.489690, 5.489752 |
| swing, mean of both runs (mV) | 718.6 | 725.4 | 749.6 |

The tail FM figures follow. The model's product and the free-running slope
agree within 0.7 dB at every corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| tail current at the operating point (mA) | 2.985 | 2.746 | 3.436 |
| noise at the tail gate (nV/rtHz) | 0.769 | 0.517 | 1.149 |
| tail's own drain noise (pA/rtHz) | 44.4 | 42.0 | 46.8 |
| tail current density (pA/rtHz) | 53.8 | 47.6 | 63.9 |
| describing-function swing (mV) | 707.4 | 709.0 | 743.1 |
| dV/dI (V/A) | 167.1 | 212.4 | 145.5 |
| df/dV (MHz/V) | -204.4 | -113.5 | -331.4 |
| model product dV/dI df/dV (GHz/A) | -34.16 | -24.10 | -48.22 |
| free-running slope (GHz/A) | -34.68 | -25.99 | -46.53 |
| free-running over model (dB) | 0.13 | 0.66 | -0.31 |
| tail FM alone (dBc/Hz) | -117.72 | -121.83 | -113.24 |

The whole estimate at each corner is listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| loaded Q | 5.13 | 5.12 | 5.05 |
| Rp (ohm) | 177.3 | 176.8 | 174.4 |
| pairs (pA/rtHz) | 20.5 | 18.4 | 23.0 |
| tail at 2 f0 (pA/rtHz) | 16.3 | 14.5 | 18.5 |
| vctrl (nV/rtHz) | 1.24 | 2.37 | 0.94 |
| gate common mode (nV/rtHz) | 5.10 | 4.53 | 5.57 |
| Kvco (MHz/V) | 415 | 426 | 408 |
| Kgate (MHz/V) | -413 | -415 | -410 |
| tank share (%) | 10.0 | 9.9 | 8.4 |
| pairs share (%) | 44.8 | 46.0 | 39.1 |
| tail share (%) | 20.5 | 20.7 | 18.2 |
| tune share (%) | 0.8 | 4.1 | 0.3 |
| gate share (%) | 13.6 | 14.1 | 12.0 |
| tail FM share (%) | 10.3 | 5.2 | 21.9 |
| phase noise (dBc/Hz) | -107.86 | -109.02 | -106.64 |

The row holds at every corner with 2.6 dB of margin or more. The tail
sources before and after the filter are in doc/notes/tail-noise-fm.md. Both
checked resistors (tail_bias XR1 at 4.20, 4.57 and 3.83 kohm, the filter's XR1
at 3.21, 4.66 and 2.10 Mohm) showed 1.0000 to 1.0001 of 4kT/R.

## 3 Repeatability

Two clean-clone runs of the bench before this method (commits 61aef52 and
d5e958b, the same tree for this bench) gave -240.0 and -224.4 MHz/V for df/dV
at tt, and -100.92 and -101.44 dBc/Hz. A run of the same tree on the shared
machine gave -229.27 MHz/V and -101.29 dBc/Hz, and a second run there gave the
same figures to the last digit, so ngspice and the bench are deterministic on
one host and the clean clones differed in their inputs by a few parts in 10^5
(the kick run's swing differed in its fifth digit).

The model's driven runs carry a numerical error of about 1e-5 of the
frequency, because the transient's step control cuts different steps at
different drive amplitudes (1593 and 1716 time points over a Fourier span
where the largest step gives 1200). A scratch rerun of the old bench's two
plain trials with the drive 2e-5 higher moved their model frequencies by 0.05
and 0.11 MHz. The old slopes were taken
between two tail currents 115 uA apart, one of them the bench's own, where
the steady states differ by only 4.2 MHz and 18 mV. The same 0.1 MHz then
moved df/dV by several percent.

The slopes are now taken over tail currents 460 uA apart, which quadruples
the step, with the trials centred on each tail current's own swing. In
scratch runs on the tree before the filter, a 2e-5 change of the drive and of
vtune moved the product by 1.0 % (0.09 dB of the term). The tail FM term is
now 5 to 22 % of the estimate, so this moves the estimate by less than
0.02 dB.

Two runs of the bench at tt into two folders, started together on one tree,
gave the same figures to the last printed digit (-107.86 dBc/Hz, df/dV of
-204.375 MHz/V in both). An earlier run of the same bench on a tree whose
tune_hold switch was narrower, with direct iteration skipped at every
operating point, reached operating points that differ by about 1e-7 V. Its
product moved by 1.4 % and its estimate by 0.01 dB, as listed below.

| Figure | first run | second run | earlier run |
|---|---|---|---|
| vtune (V) | 0.5808 | 0.5808 | 0.5807 |
| osc_ghz (GHz) | 5.49844 | 5.49844 | 5.49844 |
| dV/dI (V/A) | 167.133 | 167.133 | 167.411 |
| df/dV (MHz/V) | -204.375 | -204.375 | -206.986 |
| free-running slope (GHz/A) | -34.679 | -34.679 | -34.623 |
| phase noise (dBc/Hz) | -107.86 | -107.86 | -107.85 |

The two methods were also run side by side from the operating point of the
tt run on the tree with the filter (scratch runs of the model's driven tank),
once as printed and once with the trial amplitudes and vtune 2e-5 higher.
The former slopes moved three times as far.

| Method | Product (GHz/A) | 2e-5 higher (GHz/A) | Change |
|---|---|---|---|
| tail as biased and 10 uA more into nbias, trials at the swing +-4 % | -35.81 | -36.68 | 2.4 % |
| 20 uA out of and into nbias, trials at each run's swing +-3 % | -34.96 | -34.70 | 0.8 % |

The trials' placement mattered more than their noise. On the tree before the
filter (code 4, vtune 0.607 V at tt), trials at 0.68 and 0.76 V for both tail
currents gave -3.65e10 Hz/A and trials centred on each tail current's own swing
gave -3.24e10 Hz/A, because the model frequency bends with the swing (its
slope at a fixed tail current runs from about -155 to -258 MHz/V between 0.68
and 0.75 V). Free-running runs of the same tank at the same two tail currents
(60 ns each) gave -3.28e10 Hz/A, 0.1 dB from the centred trials. A parabola
through three trials for each tail current gave -3.24e10 Hz/A as well, so the
bench keeps two trials.

## 4 Limits

- The pairs are taken at their balanced bias point for the whole period. A
  switching pair injects noise only near the zero crossings, so the pairs'
  term is too high.
- The tail factor assumes hard switching and the whole tail current in both
  pairs, so it is an upper bound.
- The loaded Q includes the pairs' own output conductance (about 1.3 mS across
  the tank at tt), whose noise is already in the pairs' term.
- Flicker noise reaches the frequency through the tail (tail FM) and through
  vctrl and the gate bias, as .noise gives it at 1 MHz. The pairs' own
  flicker noise, which moves the nonlinear capacitances directly, is not
  modelled.
- Kvco and Kgate are slopes of the AC resonance. The swing averages the
  varactor's capacitance, so their slopes on the oscillation may be lower,
  which this estimate does not credit.
- The free-running slope spans 7.5 % of the tail either way. Its secant
  differs from the local slope where the frequency bends with the tail
  current, and the model's product is taken over the same two currents.

## 5 Checks

The kit's poly resistors show their thermal noise in .noise. The bench runs
each resistor that the tail sources rely on (tail_bias XR1, rppd, and the
filter's XR1, rhigh) alone at every corner. Both ends are held by sources at
the corner's nbias voltage, 10 mV apart, and the short-circuit current is read
through a current-controlled source. Its density at 1 MHz must lie within
10 % of 4kT/R, with R taken from that operating point, or the bench stops.
The decks name the sparse solver, because KLU breaks .noise.

The tank's loss noise is taken as 4kT/Rp from the admittance and not from the
.noise of the passive parts, because the kit's svaricap does not obey that
relation. The varactor cell alone, driven differentially at 5.5 GHz with its
tank lines at 0.75 V and vctrl at 0.63 V, has a loss conductance of 0.31 mS at
tt and 0.30 mS at fast. Its short-circuit noise at the same point equals the
thermal noise of 1.14 mS at tt and 10.3 mS at fast, nearly all from the
model's rac source (scratch decks at each corner). At tt, where the varactor's
excess is small, the noise of every part other than the pairs equals 4.7 mS
against 4.2 mS from the admittance less the pairs' output conductance.

## 6 Planted fault

The first planted fault wrote the inductor's series resistance for a Q of 5,
which doubles it. Before tune_hold's transmission gate was widened it gave
-104.30, -100.97 and -104.56 dBc/Hz at tt, slow and fast (scratch runs on a
patched copy), caught at the slow corner alone, where the tune term also rose.
With the wider gate the clean-clone run of commit 061e083 gave -104.59, -104.02
and -104.65 dBc/Hz, so the fault was no longer caught.

tests/faults/inductor_q_third.patch now writes the resistance for a Q of 3.3,
which triples it. Scratch runs of the noise bench on a patched copy gave a
loaded Q of 2.7, a swing of 261 and 268 mV and -99.83 and -100.57 dBc/Hz at tt
and slow, so the fault is caught at both. With the tail FM term and before the
filter, the noise bench on a patched copy gave -95.97 dBc/Hz at tt and
-96.97 dBc/Hz at fast, while the clean tree failed the row too, so the faults
check could not count it as a catch. The fault has not been run on the tree
with the filter and the present bench.
