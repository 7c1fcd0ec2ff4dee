# lane_cpu, attempt 2: a starting point from the blocks' own bias

## Change

The lane's operating point failed direct Newton and gmin stepping and converged only by source stepping. The bench now solves three blocks alone, each with 75 ohm to VTT on its pads: both transmitters with their inputs at their starting levels, both receivers held clear, and the strobe buffer with the deserializer held in reset. Every node voltage that no source fixes is handed to the lane as a .nodeset. Nodes inside a device take no nodeset, and a node that only a voltage source touches has no matrix entry under KLU, so both are left out. Nothing is kept between runs.

## Run

`signoff sim signoff/heath.toml lane --corner tt` and `--corner ss`, the operating point of the lane deck against the same deck with the starting point (Design notes, Lane, Operating point and Nodesets under KLU).

## Figures

| Figure | Before | After |
|---|---|---|
| Lane operating point | about 2,300 source-stepping iterations, 30 CPU s under KLU | 8 iterations |
| Starting-point runs of the three blocks (CPU s) | none | 9 to 14 |

The saving is at most 16 to 21 CPU seconds a corner (30 less 9 to 14), and it leaves the transient's time points and iterations as they were. In the later runs of the lane bench the operating point took 12 to 14 iterations (Datasheet, Lane).
