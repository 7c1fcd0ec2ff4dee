# lane_cpu, attempt 3: fewer time points

## Change

- Maximum step 1.5 ps in place of 1 ps. A 5 ps step aborted at 3.9 ns with timestep too small. A 2 ps step moved the sampler clock 2.1 ps later and the latch outputs 0.5 ps later, so the sampling position moved by 1.6 ps against the 1 ps that the step comparison allows. On the first 6 ns trtol = 1 still left 1.3 ps of that shift and Gear integration 2.1 ps, so the shift lies outside the truncation-error control. Looser abstol, vntol and reltol moved the iterations by under 3%.
- Behavioural bench sources. ngspice places a time point on every corner of a pwl or pulse source and cuts its step tenfold after each, and the lane's clocks, word inputs, controls and aggressors have about 60 corners a nanosecond. Behavioural sources with the same trapezoids and tables set no breakpoints.
- A shorter burst. The idle word was removed and the run ends when the last postamble pulse reaches the receiver: 22.8 ns against 25.

The same landing replaced the strobe's copy of the mux tree by one gated last stage (84 FinFETs fewer) and added the receiver's wire loads and trim synchronisers (88 FinFETs more).

## Runs

| Change | Run | Before | After |
|---|---|---|---|
| 1.5 ps step | `make stepcheck CORNER=tt` (doc/stepcheck_tt.txt), transient at 1 ps and 1.5 ps | 988.8 CPU s, 22,784 time points | 726.3 CPU s, 15,193 time points |
| 1.5 ps step, trained lane | `make stepcheck CORNER=ss` (doc/stepcheck_ss.txt) | 795.2 CPU s, 22,784 time points | 557.5 CPU s, 15,193 time points |
| 2 ps step with pwl and pulse sources, rejected | the tt lane at 1 ps and 2 ps (command not recorded) | 1,112 CPU s | 726 CPU s, sampling position moved 1.6 ps |
| Behavioural sources | first 6 ns of the tt lane at 1.5 ps (command not recorded) | 4,715 time points, 15,004 iterations | 4,009 time points, 13,089 iterations |

Both step comparisons kept every compared figure within its limit: the sampling position moved by 0.72 ps at tt and 0.43 ps at ss, the tap peaks by 0.24 and 0.25 mV and the eye width by 0.02 and 0.10 ps, with the same errors.

## Whole lane

Attempts 1 to 3 landed together. The first lane (1,206 FinFETs, 25 ns at a 1 ps step, Sparse) took 1,810 CPU seconds for its transient at tt in the signoff run of .ci/run on a clean clone, and 1,600 to 2,700 a corner in all. After the landing, the lane of 1,238 FinFETs took 815, 670 and 821 CPU seconds for its transient at tt, ss and ff (`signoff sim signoff/heath.toml lane --corner tt,ss,ff`, Design notes, Lane, Simulation cost). That is still twice the 400 budgeted.
