# lane_cpu, attempt 4: fewer static FinFETs

## Change

The static bias and threshold DACs of the two receivers held 416 of the lane's 1,238 FinFETs, and every BSIM-CMG instance costs the same whatever it does. The smaller bias and DAC set puts every current source in one device of many fins over a resistor, and its binary DACs need no decoder: 44 devices a receiver in place of 208, so 88 in the lane in place of 416 (Design notes, Receiver, Smaller bias and DAC set). The lane then holds 926 FinFETs.

## Runs

| Run | Transient CPU s at tt, ss, ff | Whole lane bench CPU s at tt, ss, ff |
|---|---|---|
| Before: `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, 1,238 FinFETs, codes from block searches | 815, 670, 821 | 968, 846, 997 |
| After: `signoff sim signoff/heath.toml lane --corner tt,ss,ff`, 926 FinFETs, codes trained by the logic in the same run | 524, 479, 548 | 810, 742, 869 |
| After: `signoff run signoff/heath.toml` in .ci/run on a clean clone, every bench side by side | 553, 508, 554 | 837, 772, 903 |

The runs before and after held 15,193 to 15,195 time points at the 1.5 ps step. They also differ in their codes and in what the bench runs before the transient: the code searches and starting point took 153 to 176 CPU seconds before, and the block runs, model, training and starting point 262 to 321 after (Datasheet, Lane). CPU seconds on the shared machine vary by up to 20% with its load.

## Why 400 is out of reach with this lane

The transient's cost is the FinFET count times the Newton iterations times the time points times the cost of one evaluation:

926 FinFETs x 3.7 iterations a time point x 15,195 time points x 10 us = 521 CPU seconds,

which the runs above bear out (479 to 554). Each factor is held as follows.

- Cost of one evaluation. About 10 us a BSIM-CMG instance a Newton iteration (12 us in the profile of the first lane, where device evaluation was 72% of the transient) is the cost of the kit's compiled model in ngspice, which runs one thread a run. The specification requires every block of the lane's data path as transistors and allows no ideal stand-in, so no cheaper model can replace a block.
- FinFETs. At 3.7 iterations and 15,195 time points, 400 seconds allow 711 FinFETs, 215 fewer than now. The static devices are already down to 88, so the rest would have to come out of the data path itself (transmitters, receivers, strobe buffer with the seven other delay lines' input stages, deserializer), which the lane must carry whole.
- Time points. 400 seconds allow about 11,700 time points at 926 FinFETs, which at 1.5 ps is 17.5 ns against the 22.8 ns run. The 128 data bits alone take 16 ns, and the 16 UI preamble, the toggling word and the 24 UI postamble are what the burst rules require to deliver the first and last words. A 2 ps step would give about 11,400 time points and about 390 seconds, but it moved the sampling position by 1.6 ps against 1 ps, and neither trtol nor Gear integration removed that error.
- Iterations. Looser abstol, vntol and reltol moved the iterations by under 3%, against the 23% needed.

The whole bench has the same problem on its own: everything before the transient (block runs, model, training and starting point) took 263 to 349 CPU seconds in the run of .ci/run, against the 200 that the 600-second bench budget leaves beside a 400-second transient.

So the transient of this lane, with its 926 FinFETs, its 22.8 ns burst and the 1.5 ps step that its delay line needs, costs about 500 CPU seconds whatever the solver settings, and lane_cpu stays in signoff/pending with the figures of the last run.
