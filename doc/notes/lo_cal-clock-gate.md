# lo_cal: divided clock gated at done

## 1 Failure

After done no register of lo_cal toggled, but lo_cal as kit cells still drew
0.714 mA at tt after done against 0.787 mA while counting (`make after-done`,
scratch run on commit d5e958b, and the current bench). That is about 7 % of the
macro's active current, spent beside the LO for nothing (DR-40).

## 2 Cause

The divided-clock domain was quieted by holding its registers, the counter in
its restart state and every other register as it was. Its clock, VCO / 8 at
about 661 MHz, still reached the clock pins of all 64 flops of the domain and
the clock tree in front of them. A kit flop draws its internal clock energy on
every cycle whether its data changes or not.

## 3 Fix

Every register of the divided-clock domain now runs on div_gated, the output of
the kit's latch clock gate sg13g2_lgcp_1 (instance div_gate) on div_clk. Its
enable is the inverse of finished, a register of the same domain. finished
rises just after a rising edge, and the latch, which is transparent while
div_clk is low, passes it before the next rising edge, so the gate closes one
divided-clock period after the last decision, a few reference periods before
done rises. en clears finished through the domain's reset synchroniser, which
opens the gate again for the next search. The enable changes then at any phase
of div_clk, but the whole domain is held in reset while it does. The counter's
restart hold at done is no longer needed and is removed.

Every simulation of the RTL takes the kit's Verilog models from $PDK_ROOT at run
time as Icarus libraries (`-l sg13g2_udp.v -l sg13g2_stdcell.v`), so that only
the clock gate is elaborated and no other kit cell becomes a top. Icarus prints
a sorry for each ifnone path of the other cells and builds the image, and the
Makefile and tests/logic/run.sh drop those lines.

The first after-done run of the gated logic as kit cells gave no done. Its
netlist comes from flow/synth.ys, which builds no clock tree, so the gate
(a drive-1 cell) drove the 64 clock pins alone, about 0.18 pF. div_gated then
swung between 0.08 and 0.67 V at 661 MHz, and the reset synchroniser never
released the domain (scratch run of the after-done deck over 80 ns).
flow/lo_cal_spice.py now gives every net on more than four clock pins a tree
of sg13g2_buf_8, four loads a buffer, as the flow's tree has four sinks a leaf
buffer. div_gated then gets 20 buffers and ref_gated 4, and the leaf clock
swings from rail to rail (same deck, 40 ns). The netlist grows to 223 cells.
The current bench's logic run takes the same netlist, so its figure now holds
the clock tree. Before the gate the bench's ideal source drove the 64 clock
pins itself, so the 0.714 mA above holds no clock tree.

In the OpenROAD flow the gate stays on the platform's dont_use list, which
keeps it out of mapping and resizing only. CTS skips div_clk, which has the
gate as its one sink, and builds the tree of div_gated below it (64 sinks,
21 buffers, three levels). OpenSTA times the enable as a clock-gating check
against div_clk, so the gate needs no timing exception.

## 4 Result

The runs below were made on the gated RTL at tt. The current runs also hold the
other blocks as they stood in the work tree at the time.

| Run | Command | Figure |
|---|---|---|
| Logic bench | `signoff sim signoff/impetus_lo.toml logic --corner tt` | 0 failures in 62 cases, 0 unknown outputs in 5 reset runs |
| Gated-clock cases, model tables at tt, slow, fast | same run | 0 toggles of div_gated in 3 us after done, over 2331, 2329 and 2330 divided-clock edges up to 800 MHz; after a 10 ns sleep each search ends on the right code at 1447 to 1449 ns |
| Quiet cases | same run | 0 register toggles in either domain, 4 windows |
| Flow | `signoff sim signoff/impetus_lo.toml flow --corner tt` | 0 routing violations; setup 0.136 ns (slow), hold 0.116 ns (fast), 750 MHz, 5 % derate |
| Clock-gating check | same run, build/flow/timing | setup 0.162 ns at slow |
| d_cosim | `ngspice -b tests/cases/cosim_smoke.sp` | done 1.426 us, code 15, count 212, as before the gate |
| Current after done | `signoff sim -j 1 signoff/impetus_lo.toml after_done --corner tt` | lo_cal 0.038 mA after done (was 0.714 mA), done 161.5 ns after en on the fast reference, div8 at 661.5 MHz |
| Current while counting | `signoff sim -j 1 signoff/impetus_lo.toml current --corner tt` | lo_cal 1.847 mA (was 0.787 mA without a clock tree), active_current 10.99 mA |
| Sleep at 85 C | same run | 0.986 uA, of which the clock-tree buffers 0.148 uA (the same deck without them, scratch run) |

After done the only clock pins that still toggle are the gate's own, at
VCO / 8, and those of the reference domain at 50 MHz. The netlist of
flow/synth.ys grows from 197 to 199 kit cells (the gate and its enable
inverter).
