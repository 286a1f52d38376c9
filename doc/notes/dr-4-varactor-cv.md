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
| tank_cm (V) | 0.769 | 0.993 | 1.183 |
| cmax_ff | 291.7 | 289.8 | 287.9 |
| cmin_ff | 213.3 | 205.0 | 197.2 |
| ratio | 1.367 | 1.414 | 1.460 |
| range_ff | 78.4 | 84.8 | 90.7 |
| c_mid_ff | 257.8 | 252.3 | 247.2 |
| up_ff | 44.5 | 47.3 | 50.0 |
| down_ff | 33.9 | 37.5 | 40.7 |

up_ff is the change from vdd/2 to vdd - 0.2 V and down_ff the change from
0.2 V to vdd/2.

## 2 Assessment

The slow corner gives 78 fF of range, above the 54 fF budget, so the fatal case
of DR-4 (18 fF against a 27 fF step) does not occur with the present cell. The
slow-corner ratio of 1.37 is close to the 1.45 that the review expected from
the svaricap alone. Note that vdd/2 does not sit at the centre of the curve.
About 57 % of the range lies above vdd/2 at every corner, which bears on the
reach figures of DR-6.
