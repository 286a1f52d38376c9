# cml2cmos output stage at the slow corner

## 1 Failure

The first output stage was an inverter followed by a NOR2 with enb, which held
out low in sleep. At the slow corner (ss, 1.08 V, -40 C) with the 3.1 GHz input,
out swung from 0 to 0.77 V only and neither div_tspc stage toggled. The run was
the divider testbench with the converter and both dividers (scratch copy of the
deck, slow corner).

## 2 Cause

The NOR2 pull-up is two PMOS in series. With 4 um each it could not charge the
div_tspc clock load within half a period of 3.1 GHz at 1.08 V and -40 C.

## 3 Fix

The first stage is now a NAND2 of amp and en, followed by a plain inverter. The
series devices are NMOS, and the output pull-up is a single 3 um PMOS. Sleep
still forces out low, because en low drives the NAND output high. With this
stage the ratio is 4 at the slow, typical and fast corners.
