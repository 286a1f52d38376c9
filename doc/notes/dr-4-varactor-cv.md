# DR-4 Varactor C-V at the slow corner

## 1 Result

The varactor_cv testbench drives the varactor cell alone from two AC sources at
the tank common mode, which it takes from the operating point of tail_bias,
vco_core and ind_tank in the same deck. The differential capacitance is read at
5.3 GHz with vctrl stepped from 0.2 V to vdd - 0.2 V, and it includes the
series MIM capacitors of the cell. The budget is 120 fF least and 54 fF of
range (two band steps).

The following table lists the figures at each corner.

| Figure | slow | tt | fast |
|---|---|---|---|
| tank_cm (V) | 0.778 | 0.942 | 1.104 |
| cmax_ff | 289.1 | 287.5 | 285.6 |
| cmin_ff | 209.8 | 202.0 | 194.3 |
| ratio | 1.378 | 1.424 | 1.470 |
| range_ff | 79.3 | 85.6 | 91.3 |
| c_mid_ff | 252.4 | 247.4 | 242.1 |
| up_ff | 42.6 | 45.4 | 47.8 |
| down_ff | 36.7 | 40.2 | 43.5 |

up_ff is the change from vdd/2 to vdd - 0.2 V and down_ff the change from
0.2 V to vdd/2.

## 2 Assessment

The slow corner gives 79 fF of range, above the 54 fF budget, so the fatal case
of DR-4 (18 fF against a 27 fF step) does not occur with the present cell. The
slow-corner ratio of 1.38 is close to the 1.45 that the review expected from
the svaricap alone. Note that vdd/2 is not at the centre of the curve. About
53 % of the range lies above vdd/2 at every corner, which bears on the reach
figures of DR-6.
