# Phase-noise estimate

## 1 Method

The phase_noise row is judged on a Leeson estimate, because ngspice has no
periodic noise analysis. The noise bench (benches/noise.py) takes stationary
densities from .noise at the bias point of the extracted tank and feeds them to
the Leeson function of python/impetus_lo/model/phase_noise.py. It prints a line
that says so with its figures.

The bench first finds the operating point. The code whose mid-supply resonance
lies nearest 5.5 GHz is taken, and its tuning curve is run from 0.2 V to
vdd - 0.2 V in 50 mV steps. The tuning voltage for 5.5 GHz is interpolated on
that curve, and Kvco is its slope there. The tank is that of
benches/circuit/tank_ac.cir, except that vctrl is driven through tune_hold (hold
low) as in the macro. The loop filter is an ideal source, because its own noise
belongs to the loop. The pairs and bank switches run the kit's RF card.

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

The loaded Q comes from the real part of the tank admittance at resonance. The
pairs' negative conductance at the bias point (gm/2 of the NMOS pair, and gm/2
of the PMOS pair times the coupling from the tank to its gate) is added back.
Kgate is measured by raising the filtered gate bias by about 25 mV with a
20 nA current. The swing is the peak differential amplitude over the last
2.5 ns of a 10 ns oscillating run started by a 0.1 pC kick.

The core is current-limited, so the tail current's noise at fm moves the
swing, and the swing moves the frequency through the swing-averaged
capacitance and the Groszkowski shift. The tail current density is the tail's
gm times the whole noise at its gate (nbias, tank lines free) together with
the tail's own drain noise as it reaches the tank lines (tank lines at AC
ground). It holds every source from the bench's 50 uA iref on, through
tail_bias and the reference under the replica pair, with its flicker noise
as .noise gives it at 1 MHz. Both slopes come from driven runs of the
model's tank (python/impetus_lo/model/frequency.py) at the bench's code and
tuning voltage, at 4 % below and above the bench's swing. The net in-phase
conductance G is found at both amplitudes with the tail as biased and with
10 uA more into the tail's reference, which raises the tail by about 115 uA
in an operating point. At each tail current the describing-function swing is
where G crosses zero, and the model frequency is taken there, both by linear
interpolation between the two amplitudes. dV/dI is the move of the swing per
ampere of tail current, and df/dV the move of the frequency per volt of that
swing, both between the two steady states. A noise current at 1 MHz moves the
oscillator slowly from one such state to the next. The slope of the frequency
at a fixed tail current would describe a tank driven past its own swing, whose
core clips harder, and it is not used. No figure is taken from an oscillating
run.

The tail factor holds for hard switching. The square wave's fundamental and
third harmonic fold the tail noise at 2 f0 onto correlated sidebands, whose
phase part is 16/(9 pi^2) of the tail density for one pair. Both pairs of the
complementary core carry the tail current, which doubles the amplitude.

## 2 Results

The figures below come from the noise bench in the clean-clone run of .ci/run
on commit 61aef52. vco_core, cap_bank and varactor were simulated from their
extracted netlists, with the bank's fixed trim of 140 fF a side, and the other
blocks from their schematics. The tail FM figures are listed first.

| Figure | tt | slow | fast |
|---|---|---|---|
| tail current (mA) | 2.996 | 2.756 | 3.434 |
| tail step (uA) | 115.4 | 117.8 | 113.2 |
| noise at the tail gate (nV/rtHz) | 7.47 | 6.44 | 7.92 |
| tail's own drain noise (pA/rtHz) | 45.1 | 42.6 | 47.2 |
| tail current density (pA/rtHz) | 299.2 | 281.6 | 303.4 |
| describing-function swing (mV) | 710.2 | 691.4 | 752.8 |
| dV/dI (V/A) | 159.3 | 195.7 | 148.0 |
| df/dV (MHz/V) | -240.0 | -121.7 | -317.7 |
| tail FM alone (dBc/Hz) | -101.84 | -106.48 | -99.93 |

The whole estimate at each corner is listed below.

| Figure | tt | slow | fast |
|---|---|---|---|
| code | 4 | 3 | 5 |
| vtune (V) | 0.607 | 0.547 | 0.619 |
| loaded Q | 5.23 | 5.30 | 5.13 |
| Rp (ohm) | 180.6 | 183.0 | 177.1 |
| swing (mV) | 724 | 706 | 762 |
| pairs (pA/rtHz) | 20.5 | 18.4 | 23.0 |
| tail at 2 f0 (pA/rtHz) | 13.9 | 12.4 | 15.8 |
| vctrl (nV/rtHz) | 2.54 | 9.16 | 1.59 |
| gate common mode (nV/rtHz) | 6.09 | 5.84 | 6.25 |
| Kvco (MHz/V) | 446 | 482 | 410 |
| Kgate (MHz/V) | -445 | -477 | -409 |
| tank share (%) | 2.0 | 2.8 | 1.5 |
| pairs share (%) | 9.0 | 13.5 | 7.0 |
| tail share (%) | 3.0 | 4.4 | 2.4 |
| tune share (%) | 0.8 | 21.4 | 0.2 |
| gate share (%) | 4.5 | 8.5 | 2.8 |
| tail FM share (%) | 80.8 | 49.4 | 86.3 |
| phase noise (dBc/Hz) | -100.92 | -103.42 | -99.28 |

The row fails at every corner. Without the tail FM term the same figures give
about -108.1, -106.4 and -107.9 dBc/Hz, so the tail current must fall to about
197, 249 and 133 pA/rtHz at tt, slow and fast for the row to hold.
doc/notes/tail-noise-fm.md gives the sources and the mends tried.

A first version of the term took df/dV at a fixed tail current, between the two
drive amplitudes. In scratch runs it gave -101.45, -103.51 and -98.62 dBc/Hz,
within 0.7 dB of the steady-state slopes above, so the choice of slope does not
decide the row. Runs of the bench before the term was added, with the bank's
former trim, gave -108.04, -107.10 and -107.83 dBc/Hz at tt, slow and fast
(scratch runs).

## 3 Limits

- Two clean-clone runs of the same noise bench (commits 61aef52 and d5e958b,
  which differ only outside it) gave -100.92 and -101.19 dBc/Hz at tt,
  -103.42 and -103.56 at slow and -99.28 and -99.36 at fast. The swing of
  the kick run differed in its fifth digit (0.731698 against 0.731713 V at
  fast), and df/dV, taken between trials 8 % of the swing apart, moved by up
  to 3 % with it. The cause was not found. The row misses by more than 0.6 dB
  either way.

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
- df/dV is taken at a fixed tail current. Following the swing and the model
  frequency both to the raised tail instead gives -3.63e10 Hz/A at tt against
  -3.54e10 Hz/A from the product (driven runs of noise_tt), 0.2 dB apart.
  About half of df/dV is the Groszkowski shift (-116 of -222 MHz/V at tt),
  so the term follows that part of the model.
- The swing run lasts 10 ns. A 30 ns scratch run at tt settled 0.9 % lower
  (0.719 V against 0.725 V), 0.08 dB in the estimate.

## 4 Checks

The kit's poly resistor shows its thermal noise in .noise. An rppd of 0.5 um
by 3.8 um (2.07 kohm at tt) behind a 1 ohm noiseless source gave
2.83 pA/rtHz at 1 GHz, which is 4kT/R (scratch deck at tt). The decks name the
sparse solver, because KLU breaks .noise.

The tank's loss noise is taken as 4kT/Rp from the admittance and not from the
.noise of the passive parts, because the kit's svaricap does not obey that
relation. The varactor cell alone, driven differentially at 5.5 GHz with its
tank lines at 0.75 V and vctrl at 0.63 V, has a loss conductance of 0.31 mS at
tt and 0.30 mS at fast. Its short-circuit noise at
the same point equals the thermal noise of 1.14 mS at tt and 10.3 mS at fast,
nearly all from the model's rac source (scratch decks at each corner). At tt,
where the varactor's excess is small, the noise of every part other than the
pairs equals 4.7 mS against 4.2 mS from the admittance less the pairs' output
conductance.

## 5 Planted fault

The first planted fault wrote the inductor's series resistance for a Q of 5,
which doubles it. Before tune_hold's transmission gate was widened it gave
-104.30, -100.97 and -104.56 dBc/Hz at tt, slow and fast (scratch runs on a
patched copy), caught at the slow corner alone, where the tune term also rose.
With the wider gate the clean-clone run of commit 061e083 gave -104.59, -104.02
and -104.65 dBc/Hz, so the fault was no longer caught.

tests/faults/inductor_q_third.patch now writes the resistance for a Q of 3.3,
which triples it. Scratch runs of the noise bench on a patched copy gave a
loaded Q of 2.7, a swing of 261 and 268 mV and -99.83 and -100.57 dBc/Hz at tt
and slow, so the fault is caught at both. The fast corner was not run.

With the tail FM term, the noise bench on a patched copy (cap_bank.spice of
13:26:59 UTC) gave a loaded Q of 2.72, a swing of 261 mV and -95.97 dBc/Hz at
tt (tail FM -98.27 dBc/Hz, dV/dI 188 V/A, df/dV +306 MHz/V) and a loaded Q
of 2.69, a swing of 299 mV and -96.97 dBc/Hz at fast. The clean tree fails
the row too (section 2), so the faults check cannot count this as a catch: an
item must go from pass to fail. The fault stands in signoff/pending until the
row is met on the clean tree.
