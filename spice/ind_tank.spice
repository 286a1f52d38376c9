* ------------------------------------------------------------------------------
* ind_tank.spice  Lumped differential tank inductor
* ------------------------------------------------------------------------------

* Q of 10 at 5.5 GHz: rs = 2 pi 5.5G 1n / 10
.subckt ind_tank p n
.param lind = 1.0n
.param rs   = {2 * 3.14159265 * 5.5e9 * lind / 10}
l1  p  mid  {lind}
r1  mid n   {rs}
.ends ind_tank
