# Review findings and what shows them closed

The plan's review (the design review of the plan, its table R1..R10) named ten faults. This table says,
in the project's own words, which test or run shows each closed now, or that it is not built yet.
Figures are from the runs named in the README's table of results.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | full scale was twice the specification's | `static` prints the three means and the gain (FS = Cfb1a + Cfb1b = 0.5 pF, 0.25 pF a side; one 10 fF trim unit on one node is one step) | gain row run at every corner, on the schematic |
| R2 | the autozero's stored error reaches the input multiplied by C_SA / Ch | `noise` prints each contribution (electrodes, autozero, integration, feedback) and the total, as an estimate from .noise of each phase; Ch = 8 pF a side | run at every corner, on the schematic |
| R3 | v1 and v2 left the OTAs' window | Cint1 = 10 pF, Cint2 = Cs2 = 4 pF (the second review's case 3, `doc/design_review.rst`); `static` and `sine` print peak v1 and v2 a side | printed at every corner (static, swing) and at typical (sine) |
| R4 | AC and .noise benches had no DC operating point | `ota1`, `ota2`, `noise` take their operating point from a settled clocked transient of the whole modulator and hold capacitor-only nodes there with bench-only 1e15 H inductors (benches/statebench.py); no transient-op fallback | run at every corner |
| R5 | mid-rail switches go dead at ss_cold, 1.62 V | lvt transmission gates on every 0.6 V node and OTA output | the on-resistance sweep at ss_cold (a crossing run) is not built yet; listed in signoff/pending |
| R6 | the successive-approximation search truncates | the trim procedure is not built yet; its rule (compare with the neighbour one step larger in magnitude) is in `doc/design_review.rst` | not built yet |
| R7 | a stuck or saturated reading passed as valid | the trim procedure is not built yet | not built yet |
| R8 | input at and beyond full scale overloads the loop | the overload detector and its recovery bench are not built yet | not built yet |
| R9 | the offset budget had no room for a 20-sample 3-sigma | `offset` runs 20 fixed-seed mismatch samples at typical (whole modulator on transistors) | run; extraction not built yet |
| R10 | CI time would not fit | `.ci/run` prints its wall time, each bench's core time (ngspice's own CPU time of every run, summed), the sum against the budget of 200 core-minutes, and the whole modulator's core-seconds a cycle at each corner; static, trim and offset records are sized to their figures (2 x 128, 2 x 64 and 2 x 32 windows after 20 settling bits) | printed by every CI run; the sum is still over the budget (signoff/pending) |
