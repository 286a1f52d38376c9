# DR-12 Bank code step through code 0

## 1 Result

The bank_step testbench runs the oscillating tank (tail_bias, vco_core,
ind_tank, cap_bank, varactor at vdd/2, lo_buffer) with the code lines driven by
sg13g2_buf_4 and sg13g2_inv_2 on vddd, as in the macro. The code steps from 8
to 4 with the second edge 4.5 ns (three divider periods) after the first. The
frequency is taken period by period from the rising zero crossings of
v(tank_p) - v(tank_n), with trap at a maximum step of 2.5 ps.

The following table lists the figures at the fast corner, where the review
placed the fault.

| Figure | Value | Meaning |
|---|---|---|
| f_code8_ghz | 5.4288 | mean from 20 ns to 31 ns |
| f_code4_ghz | 5.7890 | mean from 65 ns to 75 ns |
| f_between_max_ghz | 5.4281 | highest period between the edges, bit 2 set first |
| f_max_ghz | 5.7890 | highest period after the first edge, bit 2 set first |
| overshoot_pct | 0.001 | f_max_ghz above f_code4_ghz |
| settle_ns | 8.03 | last edge to within 0.2 % of f_code4_ghz |
| f_between_clear_first_ghz | 6.2036 | highest period between the edges, bit 3 cleared first |
| f_max_clear_first_ghz | 6.2045 | highest period after the first edge, bit 3 cleared first |

## 2 Assessment

With the new bit set first, the tank passes through code 12 and never runs
above its final code-4 frequency, so the counter cannot see a code-0 excursion.
With the old bit cleared first, the tank reaches 6.20 GHz within the 4.5 ns
before bit 2 closes, which reproduces the glitch that the review found (code 0
is near 6.4 GHz at this corner). lo_cal must keep the set-before-clear order.
