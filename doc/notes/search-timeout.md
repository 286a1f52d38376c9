# Search bench time-out and the noise bench's slope stop

## 1 What was seen

In the clean-clone run of .ci/run on commit 2443916 (86.7 minutes on 8 cores,
`make crossings` beside it for the first 20 minutes) the macro ended in
SIGNOFF FAIL on two items.

- The search bench at slow was stopped by its 40-minute time-out after 14 of
  its 16 final driven runs, so search_time, search_residual and top_frequency
  were not measured at slow. In the run of 4aaa40a it had taken 35.7 minutes.
  This release adds the tail filter to the model's tank and longer runs beside
  it (noise bench, second wake of the whole bench), so the same work took
  longer on the shared machine.
- The planted inductor fault (Q 3.3) took the estimate to -99.14 and -99.41
  dBc/Hz at tt and fast, but at slow the noise bench stopped on its own check
  that the free-running slope lies within 1.5 dB of the model's (1.58 dB). The
  row had no value at slow, so the fault was not counted as caught.

## 2 Fix

The search bench's time-out is 80 minutes. A separate run of the search bench
at slow on commit ef6aa6e took 50.5 minutes beside other runs and met its rows.
The slope check is the row tail_slope_agreement (within 1.5 dB) instead of a
stop, so a faulted estimate is judged like any other. In a faults-only run of
ef6aa6e the faulted estimate was -99.14, -100.60 and -99.41 dBc/Hz at tt, slow
and fast. That run's verdict was not seen before the documents were written.
