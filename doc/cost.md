# Cost a cycle of the whole modulator

Written by `make cost` on 2026-12-23 18:28 UTC, 8 cores of AMD EPYC, load average 0.3, 0.6, 1.0 before the runs. Each corner ran the circuit of commit ba3f904 (its cells netlisted again from that commit's schematics, with its top level and bench) beside this tree's (the extracted core, as CI simulates it), the four runs at once, each on one core. The record is the same for both: 40 us of the whole modulator at dC = +0.1 pF, timed from 15 us (after reset) to the end.

| corner | ba3f904 (core-s a cycle) | this tree (core-s a cycle) | speed-up | Newton iterations a cycle | accepted time points a cycle |
|---|---|---|---|---|---|
| tt | 1.625 | 0.769 | 2.11 | 1230 / 764 | 221 / 155 |
| ff_cold | 4.929 | 0.778 | 6.33 | 4170 / 752 | 315 / 149 |

ff_cold costs 1.01x tt a cycle in this tree, against 3.03x in ba3f904.

## Solver settings

The whole-modulator benches run at reltol 2e-3 with breakpoints every 1 ns from 2 to 8 ns and from 11 to 17 ns after each CLK fall. The same circuit at tt, read over 2 x 256-bit sinc2 windows, against the reference settings (reltol 1e-3, breakpoints every 0.5 ns from 1 to 24.5 ns after each CLK edge), with the gate of 0.3 fF on each move:

| dC (pF) | reference (fF) | CI settings (fF) | move (fF) |
|---|---|---|---|
| -0.25 | -238.890 | -240.040 | -1.155 |
| 0 | -0.775 | -1.079 | -0.304 |
| +0.25 | 237.490 | 237.950 | +0.456 |

Worst move 1.155 fF: over the gate of 0.3 fF.
