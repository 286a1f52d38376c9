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

The loaded Q comes from the real part of the tank admittance at resonance. The
pairs' negative conductance at the bias point (gm/2 of the NMOS pair, and gm/2
of the PMOS pair times the coupling from the tank to its gate) is added back.
Kgate is measured by raising the filtered gate bias by about 25 mV with a
20 nA current. The swing is the peak differential amplitude over the last
2.5 ns of a 10 ns oscillating run started by a 0.1 pC kick.

The tail factor holds for hard switching. The square wave's fundamental and
third harmonic fold the tail noise at 2 f0 onto correlated sidebands, whose
phase part is 16/(9 pi^2) of the tail density for one pair. Both pairs of the
complementary core carry the tail current, which doubles the amplitude.

## 2 Results

The figures below come from the scratch runs `signoff sim
build/scratch/noise.toml noise --corner tt` (and `--corner slow`, `--corner
fast`), where build/scratch/noise.toml includes signoff/impetus_lo.toml and
adds the noise bench. vco_core, cap_bank and varactor were simulated from
build/pex, the other blocks from their schematics.

| Figure | tt | slow | fast |
|---|---|---|---|
| code | 5 | 4 | 6 |
| vtune (V) | 0.635 | 0.597 | 0.650 |
| loaded Q | 5.23 | 5.25 | 5.12 |
| Rp (ohm) | 180.8 | 181.4 | 176.7 |
| swing (mV) | 725 | 700 | 761 |
| pairs (pA/rtHz) | 20.5 | 18.4 | 23.0 |
| tail at 2 f0 (pA/rtHz) | 13.9 | 12.4 | 15.8 |
| vctrl (nV/rtHz) | 5.61 | 14.76 | 3.44 |
| gate common mode (nV/rtHz) | 6.11 | 5.90 | 6.26 |
| Kvco (MHz/V) | 448 | 484 | 420 |
| Kgate (MHz/V) | -450 | -488 | -419 |
| tank share (%) | 8.7 | 3.3 | 10.1 |
| pairs share (%) | 39.9 | 15.9 | 47.7 |
| tail share (%) | 13.2 | 5.2 | 16.2 |
| tune share (%) | 17.4 | 65.1 | 6.1 |
| gate share (%) | 20.9 | 10.6 | 20.0 |
| phase noise (dBc/Hz) | -107.42 | -104.06 | -107.63 |

The row holds at every corner, with 0.06 dB to spare at the slow corner. The
stretch row (-110 dBc/Hz) is missed at every corner.

At the slow corner the tune term dominates. With vctrl near 0.6 V at 1.08 V
and -40 C, both devices of tune_hold's transmission gate sit near threshold
(MP15 at 106 uS, MN15 at 2.5 uS in a scratch operating point of the same
deck), and MP15 alone gives 14.7 nV/rtHz at vctrl. That term alone is
-105.9 dBc/Hz. Every doubling of the gate's conductance lowers it by 3 dB.

## 3 Limits

- The pairs are taken at their balanced bias point for the whole period. A
  switching pair injects noise only near the zero crossings, so the pairs'
  term is too high.
- The tail factor assumes hard switching and the whole tail current in both
  pairs, so it is an upper bound.
- The loaded Q includes the pairs' own output conductance (about 1.3 mS across
  the tank at tt), whose noise is already in the pairs' term.
- Flicker noise that reaches the frequency through the tail and the nonlinear
  capacitances (the 1/f^3 region) is not modelled. Only the FM paths through
  vctrl and the gate bias carry flicker noise, as .noise gives it at 1 MHz.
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
