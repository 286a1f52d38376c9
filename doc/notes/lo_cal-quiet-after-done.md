# lo_cal activity after done

## 1 Failure

After a search the divided-clock counter of lo_cal went on toggling at VCO/8
for as long as the macro ran. With the old RTL under the quiet cases of the
logic testbench (scratch Icarus run), each search opened five windows and the
divided-clock domain made about 22,860 register toggles in the 3 us after
done, or 24,400 with the divided clock raised to 800 MHz. That activity sits
beside the LO after lock, draws current for nothing and runs the counter above
the 750 MHz that the flow closes once vtune moves the VCO up.

## 2 Cause

The window timer stopped only once done was seen. done comes two reference
periods after the sequencer finishes, so the timer had already left the fourth
guard period and opened a fifth window, and it then stopped with the window
line high. The cycle counter itself had no enable and counted every divided
clock, inside a window or not.

## 3 Fix

The reference domain counts its windows and stops its timer in the guard
period of the fourth, so the window line stays low after the search. In the
divided-clock domain the restart pulse of the counter (formerly window_open)
is held high once finished is set. The counter then sits in its restart state
with every bit constant, and the count stays two gate levels deep because
finished only joins the input of the restart flop. The windows, the guard
period, the code order and the reset are unchanged. The divided clock itself
still ran after done until it was gated (lo_cal-clock-gate.md), which replaced
the restart hold.

## 4 Result

The quiet cases of tests/logic/tb_lo_cal.sv watch every register of both
domains from 1 ps after done for 3 us, at the table clock and with the divided
clock ramped to 800 MHz. The table below gives their figures with the repaired
RTL (tests/logic/run.sh, scratch run).

| Case | Toggles, divided-clock domain | Toggles, reference domain | Windows | Edges after done |
|---|---|---|---|---|
| en 0.3 ns after ref_clk | 0 | 0 | 4 | 1991 at 663.7 MHz |
| en 12.9 ns after ref_clk | 0 | 0 | 4 | 1992 at 663.7 MHz |
| vtune moving the VCO up | 0 | 0 | 4 | 2328 up to 800.0 MHz |

The mapped netlist grows from 186 to 197 kit cells (79 flops). The flow
routes with no violation and meets 750 MHz with 0.116 ns of setup slack at the
slow corner and 0.117 ns of hold slack at the fast corner (signoff sim
signoff/impetus_lo.toml flow, scratch run).
