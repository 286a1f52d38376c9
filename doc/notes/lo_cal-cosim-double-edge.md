# lo_cal: double clock edges in d_cosim

## 1 Failure

The first d_cosim run of lo_cal with 0.3 and 0.7 of vddd as the adc_bridge
thresholds on every input counted about twice the divided-clock cycles. A probe
module in Icarus, fed a 662.5 MHz pulse source through that bridge, logged 200
rising edges in 149.5 ns, where 99 were expected. The edges came in pairs about
35 ps apart.

## 2 Cause

While the input is between in_low and in_high the bridge output is unknown, and
d_cosim passes that state to Icarus. Verilog takes 0 to x and x to 1 as two
separate rising edges, so every flop on the clock was clocked twice per period.

## 3 Fix

ref_clk and div_clk go through a bridge with in_low = in_high = vddd/2, which
has no unknown band. The same probe then logged 100 edges in 149.5 ns. en keeps
the 0.3 and 0.7 thresholds because its edges only clear or release the
synchronisers, and the bench holds ref_clk low while en rises. Every deck that
runs lo_cal in d_cosim must use single-threshold bridges on the clocks.
