# Sine tracking at ss_cold

The `sine` bench drives the whole modulator with a 500 Hz sine of 0.25 pF amplitude, filters the
bitstream with a sinc3 by 25, fits a sine to the 41 words that follow the lead-in and reports the rms
residual as the tracking error. The ideal second-order loop already leaves a residual on this record,
because the sinc3/25 passes much of its shaped quantization noise, and that residual moves with the
bit pattern. The circuit is therefore judged against the ideal loop on the same amplitude and offset,
read over 100 to 200 seeds of a 0.1 fF dither (0.015 fF after the filter).

At an earlier review the older circuit read 0.298 % of FS (1.49 fF rms) at ss_cold, against 0.087 %
at tt. The circuit of commit 69e45e1 (phase generator, comparator window and trim array redrawn)
shows no such excess. Its error at ss_cold is the ideal loop's, and the model of the loop with the
corner's block parameters gives the same figure.

## Results

Every run below simulates `ota` and `integ1` from their extraction (capacitance only) and every
other cell from its schematic, except runs O1 to O3, which are all schematic. The runs are listed
under Runs.

| figure | tt (A) | ss_cold (A, B) |
|---|---|---|
| amplitude | 0.23891 pF | 0.21070 pF |
| offset | -0.96 fF | -1.78 fF |
| tracking error | 0.1017 % of FS (0.509 fF rms) | 0.0591 % of FS (0.296 fF rms) |
| ideal loop on the same amplitude and offset, median (95th percentile) | 0.322 fF (0.389 fF) | 0.287 fF (0.361 fF) |
| model with the corner's block parameters (M): amplitude, residual median (5th to 95th percentile) | 0.23760 pF, 0.304 fF (0.239 to 0.398 fF) | 0.21000 pF, 0.297 fF (0.234 to 0.376 fF) |
| supply current | 359.64 uA | 251.76 uA |
| peak v1 / v2 a side | 0.0388 / 0.0720 V | 0.0366 / 0.0564 V |
| decisions against the sign of v2 2 ns before CLK falls (of them repeating the previous bit) | 44 of 1090 (43) | 27 of 1090 (1) |
| bits that change between their read late in P2 and the next P1 | 1 of 1089 | 0 of 1089 |
| ngspice core time | 894 s | 1113 s (A), 1070 s (B) |

Run B repeats run A at ss_cold and gives the same figures to the last digit. The amplitude follows
the cap-high corner. The model's block runs weigh Cfb1 against the sensor at 0.5947 pF at ss_cold and
0.5256 pF at tt, and a fit of the loop equations to v1 cycle by cycle in run A gives 0.5926 pF and
0.5227 pF.

## The residual

The residual is broadband quantization noise. Its words alternate in sign from one to the next and
are largest near the sine's peaks, as the ideal loop's are (rms over the three thirds of the record,
input at -peak, zero and +peak: 0.30, 0.22 and 0.35 fF at ss_cold against 0.29, 0.25 and 0.27 fF for
the ideal loop). Fitting the 2nd and 3rd harmonics as well lowers it from 0.296 to 0.284 fF at ss_cold
(0.509 to 0.481 fF at tt), against under 1 % for the ideal loop.

The bitstream's error after the fitted sine is removed, in fF rms by band (Hann window over the 1090
fitted bits of run A):

| band | tt | ideal, median (95th percentile) | ss_cold | ideal, median (95th percentile) |
|---|---|---|---|---|
| 2 to 10 kHz | 0.13 | 0.09 (0.13) | 0.14 | 0.08 (0.12) |
| 10 to 20 kHz | 0.62 | 0.44 (0.61) | 0.37 | 0.47 (0.62) |
| 20 to 40 kHz | 3.07 | 2.87 (3.72) | 2.36 | 2.58 (3.45) |

## Candidates at ss_cold

| candidate | measured | tt | ss_cold |
|---|---|---|---|
| first-integrator settling | OTA1's closed-loop time constant at unity feedback and the settled share of a P2 step (M) | 12.5 ns, 0.99996 | 11.7 ns, 0.99997 |
| switch on-resistance | misfit of the loop equations to v1, cycle by cycle (A), as input | 0.89 fF rms | 0.97 fF rms |
| phase timing | P2 at 10 % of VDD after CLK falls, over the record (C, E) | 12.72 to 13.07 ns | 18.31 to 19.11 ns |
| comparator | LAT rising, the latch decided, WIN falling, after CLK falls (C, E) | 2.6 to 2.8, 3.3 to 3.8, 11.1 to 11.4 ns | 4.9, 5.7 to 7.0, 16.9 to 17.0 ns |

The first integrator settles completely at ss_cold. Although the transmission gates' on-resistance
moves 22-fold over 0.3 to 0.9 V there, the charge still arrives as the capacitors say it should, and
the per-cycle misfit is no larger than at tt. The comparator decides 10.0 to 11.3 ns before its window
closes and at least 11.6 ns before P2 starts. P2's start moves by 0.8 ns from cycle to cycle, and by 0.2 ns
once the bench places breakpoints over it (run D), so most of that spread is the solver's step.

## What the bench adds

Three artifacts of the whole-modulator bench were found. They come from its time steps, not from the
circuit.

1. **A decision changes after its window.** In a few cycles Y turns over between CLK rising and LAT
   falling (0 to 17 ns after CLK rises), each time within a single step of 1 to 2.5 ns and while WIN
   is low, which holds both set inputs of the SR latch inactive. Integ2 then integrates the opposite
   decision from the one that integ1 took and the bitstream holds. This happened in 1 cycle of 1089
   at tt and in none at ss_cold in run A, and in 5 (tt) and 2 (ss_cold) in run D, whose only change
   is in the steps after CLK falls. With breakpoints every 1 ns over the first 21 ns after CLK rises
   as well (run F) no bit changed at either corner. One such cycle near the end of the record moves
   the ideal loop's residual from 0.31 to 0.43 fF (median), and about 35 in the record give 1.5 fF.
2. **Decisions against v2.** The latch regenerates from the solver's first steps after LAT rises
   (0.15 ns), where OA and OB alternate from point to point, so inputs up to 6 mV are decided wrong.
   At tt the wrong decision repeats the previous bit (a hysteresis of about 4 mV), at ss_cold in run A
   it is a flip. The comparator bench, with steps of at most 50 ps, finds at most 0.9 mV of hysteresis.
3. **P2's switches close after the last breakpoint at ss_cold.** The breakpoints cover 11 to 17 ns
   after CLK falls, where P2 closes at tt (12.7 to 13.1 ns), but at ss_cold it closes at 18.3 to
   19.1 ns. With breakpoints every 1 ns from 2 to 21 ns (run D) the offset moves from -1.78 to
   -0.78 fF, the per-cycle misfit of integ1 falls from 0.97 to 0.43 fF, and the run takes 14 % more
   time points.

Late in P2 at ss_cold, v1 also rings from point to point by 0.43 mV peak to peak (median of the
cycles) under trapezoidal integration, against 0.027 mV with gear (run C). The per-cycle misfit is
the same with both methods (0.055 and 0.049 mV), so the ringing does not reach the result.

The loop model with these faults added reproduces both corners. Its decisions are held inside a band
of v2, or turned over at random inside 6 mV (ss_cold, run A), to match the counts above, and its integ2
takes the opposite decision in the same cycles as the transistors' did.

| run | measured | model with the run's faults, median (5th to 95th percentile) |
|---|---|---|
| A, tt (hold inside +-4.5 mV, 1 late change) | 0.509 fF | 0.516 fF (0.400 to 0.626 fF) |
| D, tt (hold inside +-3.8 mV, 5 late changes) | 0.561 fF | 0.586 fF (0.489 to 0.745 fF) |
| A, ss_cold (27 wrong decisions) | 0.296 fF | 0.319 fF (0.243 to 0.398 fF) |
| D, ss_cold (hold inside +-0.9 mV, 2 late changes) | 0.340 fF | 0.401 fF (0.341 to 0.578 fF) |

The small excess at tt (0.394 fF root-sum-square over the ideal median, 0.08 % of FS) is therefore
the bench's, and it stays far inside the 0.5 % limit. Run F, with breakpoints after both clock edges,
reads:

| figure | tt (F) | ss_cold (F) |
|---|---|---|
| amplitude | 0.23845 pF | 0.21079 pF |
| offset | -1.13 fF | -0.50 fF |
| tracking error | 0.0750 % of FS (0.375 fF rms) | 0.0541 % of FS (0.270 fF rms) |
| ideal loop, median (95th percentile) | 0.299 fF (0.389 fF) | 0.300 fF (0.380 fF) |
| decisions against the sign of v2 (repeating the previous bit) | 33 (26) | 8 (8) |
| bits that change between their read and the next P1 | 0 | 0 |
| per-cycle misfit of integ1 | 0.94 fF rms | 0.44 fF rms |
| time points against run A | +72 % | +65 % |

What remains at tt is the decisions held near zero, which only finer steps over the latch's
regeneration would remove.

## The older circuit

The cells of ba3f904 (the base circuit of `doc/cost.md`, every cell from its schematic) were run in
the present sine deck at ss_cold with that commit's bench around the chip:

| figure | O1 (reltol 2e-3) | O2 (reltol 1e-3) |
|---|---|---|
| amplitude | 0.22010 pF | 0.22027 pF |
| offset | -5.02 fF | -0.79 fF |
| tracking error | 0.0673 % of FS (0.337 fF rms) | 0.0625 % of FS (0.312 fF rms) |
| ideal loop, median (95th percentile) | 0.292 fF (0.378 fF) | 0.319 fF (0.407 fF) |
| decisions against the sign of v2 (repeating the previous bit) | 19 (5) | 4 (2) |
| bits that change between their read and the next P1 | 0 | 0 |
| P2 at 10 % of VDD after CLK falls | 17.33 to 19.64 ns | 18.31 to 20.68 ns |

O2 reads the review's amplitude (0.22026 pF) within 0.01 fF, and its P2 moves by 2.4 ns from cycle to
cycle (2.1 ns at the review), so it stands for the reviewed circuit. Its tracking error is the ideal
loop's. The
review's 0.298 % is not reproduced, and of the mechanisms found here only late decision changes give
a broadband excess of that size. Their count, from the review's own run folder, would settle it
(`benches/sine_record.py` prints it).

## Runs

| run | what | core time |
|---|---|---|
| A | `signoff sim signoff/madrona.toml sine --corner ss_cold,tt -j 2` | 1113 s, 894 s |
| B | `make sine_cold` (the sine at ss_cold alone, `build/signoff/sine_cold`, record in `build/sine_cold.md`) | 1070 s |
| C | the bench's deck at ss_cold, 220 cycles, with inner nodes saved, trapezoidal and gear | 175 s, 191 s |
| D | the bench's deck with breakpoints every 1 ns from 2 to 21 ns after CLK falls, whole record, ss_cold and tt | 1015 s, 745 s |
| E | the bench's deck at tt, 400 cycles, with the latch, WIN and P2 saved | 239 s |
| F | run D with breakpoints every 1 ns over the first 21 ns after CLK rises as well, whole record, tt and ss_cold | 1003 s, 1079 s |
| M | `model/blocks.py` at tt and ss_cold on the netlist of run A, then `model/loop.py` on the bench's input | 63 s, 65 s |
| O1, O2 | the cells, top level and bench of ba3f904 in the present sine deck at ss_cold, whole record | 1154 s, 1452 s |
| O3 | O1 for 220 cycles with P2, LAT and the latch saved | 213 s |

Runs C to F and O1 to O3 ran one ngspice thread each, in folders of their own, beside other work on the machine.
The record of `make sine_cold` is written by `benches/sine_record.py` from the run folder. It holds
the fit, the ideal loop's residual on the same amplitude and offset, the decisions against the sign
of v2 and the bits that change after their read.
