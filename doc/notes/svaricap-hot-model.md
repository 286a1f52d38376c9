# Varactor model stops hot runs

Every run at 55 C and above that held the varactor with its well (vctrl) on a
resistive node failed: AC analyses returned NaN at every frequency and
transients stopped at the first point with "Timestep too small ... trouble with
d.xvar.xc3.dsubw". The tuning bench at the fast corner (85 C) gave no figure.
The same cell with its well on an ideal source ran, which hid the fault in the
first C-V runs.

Cause: the kit's sg13_hv_svaricap subcircuit models the well-to-substrate
junction by a diode dsubw with vj = 0.1 V. Under ngspice's default temperature
law (tlevc = 0) the junction potential falls with temperature and crosses zero
near 50 C, where the depletion capacitance is undefined.

Fix: every bench that holds the varactor runs `altermod <path>.xc3:dsubw
tlevc=1` (and xc4) before its analysis. The junction potential then stays at
its 27 C value. The diode is the well's small junction to substrate and no other
device is touched. The kit files are not changed.
