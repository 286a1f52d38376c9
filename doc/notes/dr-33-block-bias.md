# DR-33 LO-path blocks biased from tail_bias

## 1 Testbenches

The buffer, prescaler, divider and chain testbenches bias lo_buffer, div_cml
and cml2cmos through tail_bias from a 50 uA iref, as the macro does. en drives
tail_bias through 100 ohm and tail_bias makes enb for the blocks. A bias output
whose block is absent from the testbench is loaded by a resistor in place of
that block's bias diode, with 1.6 kohm for the tail reference of vco_core on
nbias (0.39 V at 250 uA at tt) and 20 kohm for cml2cmos on ib_c2c. The divider
and chain testbenches give tail_bias its own supply, so their supply currents
are those of the chain alone.

## 2 Current from tail_bias

tail_bias delivers less than 50 uA into lo_buffer at the slow corner. The
current was read through a 0 V source in the ib_buf line of a probed copy of
the buffer testbench (`signoff sim build/scratch/blocks/probe.toml bufprobe`,
scratch run, 18 to 20 ns).

| Corner | ib_buf (uA) | V(ib_buf) (V) |
|---|---|---|
| slow, -40 C | 45.2 | 0.624 |
| slow, 85 C | 42.6 | 0.598 |
| tt, 27 C | 48.4 | 0.522 |
| fast, 85 C | 50.4 | 0.463 |

div_cml loses about as much, so the prescaler testbench gives div_ma = 1.25 mA
at slow against 1.42 mA on the ideal current.

## 3 Buffer swing

The buffer testbench gives the figures below on both biases (`signoff sim
signoff/impetus_lo.toml buffer --corner slow --at temp=-40,85`, scratch runs,
the ideal bias from the testbench of commit f81b797).

| Corner | Bias | swing_mv | buffer_ma |
|---|---|---|---|
| slow, -40 C | ideal 50 uA | 497.7 | 2.67 |
| slow, -40 C | tail_bias | 489.3 | 2.40 |
| slow, 85 C | ideal 50 uA | 421.4 | 2.49 |
| slow, 85 C | tail_bias | 410.2 | 2.13 |

buffer_swing holds by 10.2 mV at slow, 85 C, so lo_buffer is unchanged. A
larger tail mirror would restore the current at slow, but it would also raise
it at tt and fast, where tail_bias delivers 48 to 50 uA and the buffer already
draws 2.41 to 2.54 mA against its 2.5 mA budget.

## 4 Prescaler start-up

With the real bias the mirror gates of lo_buffer and div_cml charge more
slowly, and div_cml leaves its balanced state later. At the slow corner and
6.7 GHz the first output edge came at 11.35 ns, and the first period was
279 ps against 298.5 ps once running. Counting from 11 ns then gave
ratio_top = 1.875, although every later period was exactly two input periods.
The prescaler testbench now counts from 14 ns over the same eight output
periods and runs to 19 ns. Counted from 14, 17 and 20 ns the same run gives 2
(probed copy, `signoff sim build/scratch/blocks/probe.toml presc_probe --corner
slow --at ftop=6.7e9`, scratch run).
