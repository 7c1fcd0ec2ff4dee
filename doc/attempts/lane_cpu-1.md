# lane_cpu, attempt 1: KLU in place of Sparse

The budget is 400 CPU seconds for the lane's transient and 600 for the whole lane bench at a corner.

## Change

The lane deck and its starting-point runs ask for KLU (`.options klu`). Runs with .noise keep Sparse, because KLU breaks them.

## Run

The first 6 ns of the tt lane at a 1.5 ps maximum step, run once under each solver with the tt codes. The command of these two runs was not recorded. The operating point figures come from the profile of the first lane and from the lane deck under KLU (Design notes, Lane, KLU and Operating point).

## Figures

| Figure | Sparse | KLU |
|---|---|---|
| CPU seconds, first 6 ns | 296 | 222 |
| of which factoring and solving | 67 | 15 |
| Time points and Newton iterations | 4,715 and about 15,000 | the same |
| Operating point by source stepping (CPU s) | 92 | 30 |

KLU cut the prefix by 25% with the same time points and iterations, so it only shortened the matrix work. Device evaluation, which KLU does not touch, was 72% of the first lane's transient in its profile.
