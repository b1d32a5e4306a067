# Cost a cycle of the whole modulator

Written by `make cost` on 2026-12-23 12:40 UTC, 8 cores of AMD EPYC, load average 3.8, 4.4, 3.4 before the runs. Each corner ran the circuit of commit ba3f904 (its cells netlisted again from that commit's schematics, with its top level and bench) beside this tree's (the extracted core, as CI simulates it), the four runs at once, each on one core. The record is the same for both: 40 us of the whole modulator at dC = +0.1 pF, timed from 15 us (after reset) to the end.

| corner | ba3f904 (core-s a cycle) | this tree (core-s a cycle) | speed-up | Newton iterations a cycle | accepted time points a cycle |
|---|---|---|---|---|---|
| tt | 1.136 | 0.506 | 2.24 | 1230 / 764 | 221 / 155 |
| ff_cold | 3.742 | 0.486 | 7.70 | 4170 / 752 | 315 / 149 |

ff_cold costs 0.96x tt a cycle in this tree, against 3.30x in ba3f904.

## Solver settings

The whole-modulator benches run at reltol 2e-3 with breakpoints every 1 ns from 2 to 8 ns and from 11 to 17 ns after each CLK fall. The same circuit at tt, read over 2 x 256-bit sinc2 windows, against the reference settings (reltol 1e-3, breakpoints every 1 ns from 2 to 17 ns):

| dC (pF) | reference (fF) | CI settings (fF) | move (fF) |
|---|---|---|---|
| -0.25 | -239.830 | -240.040 | -0.213 |
| 0 | -1.003 | -1.079 | -0.076 |
| +0.25 | 237.750 | 237.950 | +0.198 |
