# Cost a cycle of the whole modulator

Written by `make cost` on 2026-12-23 19:18 UTC, 8 cores of AMD EPYC, load average 0.0, 0.8, 2.7 before the runs. Each corner ran the circuit of commit ba3f904 (its cells netlisted again from that commit's schematics, with its top level and bench) beside this tree's (the extracted core, as CI simulates it), the four runs at once, each on one core. The record is the same for both: 40 us of the whole modulator at dC = +0.1 pF, timed from 15 us (after reset) to the end.

| corner | ba3f904 (core-s a cycle) | this tree (core-s a cycle) | speed-up | Newton iterations a cycle | accepted time points a cycle |
|---|---|---|---|---|---|
| tt | 1.488 | 0.670 | 2.22 | 1230 / 878 | 221 / 187 |
| ff_cold | 4.501 | 0.716 | 6.28 | 4170 / 810 | 315 / 177 |

ff_cold costs 1.07x tt a cycle in this tree, against 3.03x in ba3f904.

## Solver settings

The whole-modulator benches run at reltol 2e-3 with breakpoints every 1 ns from 2 to 8 ns after each CLK fall and from 11 to 17 ns after each CLK edge. The same circuit at tt, read over 2 x 256-bit sinc2 windows, against the reference settings (reltol 1e-3, breakpoints every 0.5 ns from 1 to 24.5 ns after each CLK edge), with the gate of 0.3 fF on each move:

| dC (pF) | reference (fF) | CI settings (fF) | move (fF) |
|---|---|---|---|
| -0.25 | -238.890 | -239.980 | -1.094 |
| 0 | -0.775 | -1.155 | -0.380 |
| +0.25 | 237.490 | 237.840 | +0.350 |

Worst move 1.094 fF: over the gate of 0.3 fF.
