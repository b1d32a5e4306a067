# madrona-trim datasheet

madrona-trim is a hard macro in SKY130 that reads a four-electrode capacitive accelerometer directly and
turns its imbalance into a bitstream. It is a fully differential second-order switched-capacitor
sigma-delta modulator clocked at 1 MHz (OSR 250 for a 2 kHz band), built of 1.8 V devices only. Its
first integrator is autozeroed. In P1 the OTA is closed around its storage capacitors (Ch, 8 pF a side),
which hold its offset and flicker noise, and in P2 it integrates the electrodes' charge through Ch,
where both cancel. A signed 6-bit MIM array of 10 fF a step trims the part's offset, and a sinc3
decimator by 125 (`sinc3`, SystemVerilog) gives 22-bit words at 8 kHz. Its input-referred noise is specified
at 100 aF rms at most in the 2 kHz band, against a full scale of +-0.5 pF. Bias and the 0.6 V common mode are
made on the macro. The 1.2 V reference and the clock come from outside.

```
 VREF 1.2 V   CLK 1 MHz   RSTN
                                                      +-- BS --> sinc3 /125 --> DATA[21:0], VALID, OVL
                                                      |
 E1 E2 --[sw]--> SA --Ch--> +------+  v1  +--------+  v2  +------------+  y
 E3 E4 --[sw]--> SB --Ch--> | OTA1 |----->| integ2 |----->| comparator |--+--> Cfb1, Cfb2 steering
 PM <-- vcm 0.6 V           +------+      | OTA2   |      | latch + SR |
 TRIM5..0 --> trim array --> SA, SB       +--------+      +------------+
 Cint1 10 pF, Cfb1 0.25 pF a side         phases P1 P2 LAT from CLK, constant-gm bias
```

## Pins

The modulator (`madrona`):

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | | 1.62 to 1.98 V |
| VSS | supply | | ground |
| VREF | input | analog | 1.2 V reference. It precharges E1, E3, the selected trim units and Cfb1a in P1 |
| CLK | input | VDD | 1 MHz clock. P1 while high, P2 while low |
| RSTN | input | VDD | active low. Shorts both integrators and holds BS at 0 |
| TRIM5 | input | VDD | trim sign, 1 for a negative code |
| TRIM4..TRIM0 | input | VDD | trim magnitude 0 to 31, TRIM4 the MSB |
| E1, E3 | inout | analog | electrodes precharged to VREF in P1, dumped into SA (E1) and SB (E3) in P2 |
| E2, E4 | inout | analog | electrodes precharged to VSS in P1, dumped into SA (E2) and SB (E4) in P2 |
| PM | output | analog | proof mass, held at 0.6 V by the on-macro buffer |
| BS | output | VDD | bitstream, 1 for a positive decision. Changes after CLK falls and is read on the next rising edge |

The decimator (`sinc3`), placed in the chip's logic:

| pin | direction | domain | description |
|---|---|---|---|
| CLK | input | CLK | the modulator's clock |
| RSTN | input | CLK | asynchronous reset, active low |
| BS | input | CLK | the modulator's bitstream, sampled on the rising edge |
| DATA[21:0] | output | CLK | output word, two's complement |
| VALID | output | CLK | high for one cycle when DATA takes a new word |
| OVL | output | CLK | high while the current run of identical bits is longer than 64 |

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V | |
| VREF | | 1.2 | | V | the only value simulated, fed through 5 ohm with 100 nF to VSS in the benches |
| temperature | -40 | | 125 | C | |
| CLK frequency | | 1 | | MHz | 50 % duty cycle |
| sensor capacitance | | 8 | | pF | four electrodes of 2 pF to the proof mass |
| pad and wiring an electrode | | 1 | | pF | to VSS, with 20 ohm in series and 0.5 pF from the fixed electrode to the frame |
| imbalance dC = C1 - C2 - C3 + C4 | -0.4 | | +0.4 | pF | stable input at nominal MIM (+-0.35 pF on a cap-low die) |
| full scale | | +-0.5 | | pF | Cfb1a + Cfb1b |
| BS load | | 50 | | fF | the decimator's input and routing |

The rows are judged at four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, res and cap
high), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low).

## Transfer function and reading

The density of ones in BS rises with the imbalance. Read over a sinc2 window (or any window of unit
gain), the mean m of the bitstream gives

    dC = (2 m - 1) x 0.5 pF

at nominal MIM capacitance. The feedback pair follows the kit's MIM corners by about +-13 %, so the
gain lies between 0.8 and 1.2 and is not trimmed in the macro. On the extracted core the drawn
wiring makes the feedback pair about 5 % larger than 0.5 pF (the model's integ1 runs weigh it at
0.526 pF against the sensor at tt), so the gain there is 0.951.

The decimator weighs each bit as +1 or -1 with the 373 integer weights of three cascaded boxcars of 125,
which sum to 125^3 = 1,953,125. A stream of ones gives +1,953,125 and a stream of zeros -1,953,125, so

    dC = DATA / 125^3 x 0.5 pF

and one LSB is 0.256 aF. Words come at 8 kHz. The filter's response is -0.17 dB at 500 Hz and -2.74 dB
at 2 kHz, with notches at multiples of 8 kHz.

The offset trim code is c = (TRIM5 ? -1 : +1) x TRIM[4:0], from -31 to +31. A code adds -c x 10 fF to
the imbalance read, so a positive code cancels a positive offset. The step follows the MIM corner
(8.2 fF at cap low, 12.1 fF at cap high), which is why every die is trimmed with its own readings.

## Results

Every row of the specification and the project's own rows, with each figure from the run named in the
last column. A cell marked n/a is a corner at which the row is not judged. An empty cell has no figure
yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold | from | run |
|---|---|---|---|---|---|---|---|
| `residual_offset`, +0.21 pF and the code held (1) | +-15 fF | 0.00 fF | +3.79 fF | +4.74 fF | +0.95 fF | extracted | G |
| `offset_untrimmed`, mean +- 3 sigma of 20 seeds | +-20 fF | -3.60 .. +1.90 fF | n/a | n/a | n/a | extracted | E |
| `linearity` | <= 0.5 % FS | 0.048 % | 0.048 % | | 0.048 % | extracted | G |
| `gain` | 0.8 .. 1.2 | 0.951 | 0.842 | | 1.082 | extracted | G |
| `model_agreement` | <= 0.5 % FS | 0.385 % | 0.144 % | | 0.144 % | model and extracted | G |
| `ota1_gain` | >= 66 dB | 75.8 dB | 73.9 dB | 75.1 dB | 76.0 dB | extracted | E |
| `ota1_phase_margin` | >= 60 deg | 85.0 | 87.5 | 88.0 | 81.3 | extracted | E |
| `ota1_cm_phase_margin` | >= 60 deg | 83.6 | 90.7 | 87.2 | 80.5 | extracted | E |
| `ota2_phase_margin` | >= 60 deg | 67.3 | 67.7 | 67.4 | 65.6 | extracted | A |
| `ota2_cm_phase_margin` | >= 60 deg | 68.9 | 69.1 | 69.4 | 68.7 | extracted | A |
| `vcm_phase_margin` | >= 60 deg | 90.0 | 90.1 | 90.0 | 90.0 | extracted | A |
| `noise`, 2 kHz, estimate (2) | <= 100 aF rms | 80.1 aF | 85.1 aF | 62.7 aF | 75.3 aF | extracted | A |
| `supply_current` | <= 700 uA | 360.9 uA | n/a | n/a | n/a | extracted | F |
| `sine_tracking`, 500 Hz, 0.25 pF | <= 0.5 % FS | 0.098 % | n/a | n/a | n/a | extracted | F |
| `sndr`, 500 Hz | >= 64 dB | 72.4 dB | 71.9 dB | | 71.9 dB | model | G |
| `dynamic_range` (stretch) | >= 74 dB | 73.3 dB | 72.8 dB | | 73.9 dB | model | G |
| `trim_convergence`, +0.21 and -0.17 pF | <= 1 step | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 | model | G |
| `bias_startup`, 10 us ramp | <= 20 us | 0 us | 0 us | 0.93 us | 0 us | extracted | A |
| `startup_slow_ramp`, 2 ms ramp | <= 20 us | 0 us | 0 us | 0 us | 0 us | extracted | A |
| `startup_live_match` | <= 5 % | | | | | extracted | |
| `phases_gap` | >= 5 ns | 10.6 ns | 16.2 ns | 14.7 ns | 7.3 ns | extracted | A |
| `phases_lead` | >= 1 ns | 3.2 ns | 5.2 ns | 5.0 ns | 2.3 ns | extracted | A |
| `phases_window` | >= 5 ns | 10.9 ns | 16.6 ns | 14.6 ns | 7.2 ns | extracted | A |
| `swing_v1`, +0.4 pF | <= 0.15 V a side | 0.036 V | n/a | n/a | | extracted | A |
| `swing_v2`, +0.4 pF | <= 0.15 V a side | 0.080 V | n/a | n/a | | extracted | A |
| `overload_recovery` | <= 200 cycles | n/a | n/a | n/a | | extracted | |
| `trim_dnl`, mean +- 3 sigma of 20 seeds | +-2.5 fF | -0.38 .. +0.33 fF | n/a | n/a | n/a | schematic | C |
| `decimator_bench`, words unlike the reference model | 0 | 0 of 280 | n/a | n/a | n/a | RTL | A |
| `decimator_reset`, unknown outputs after reset | 0 | 0 in 6000 edges | n/a | n/a | n/a | RTL | A |
| `decimator_routed`, route and antenna violations | 0 | 0 | n/a | n/a | n/a | routed | A |
| `decimator_setup`, slow and fast, 5 % derate | >= 0 ns | 690.9 ns | n/a | n/a | n/a | routed | A |
| `decimator_hold`, slow and fast, 5 % derate | >= 0 ns | 0.18 ns | n/a | n/a | n/a | routed | A |

The runs are these:

- A: `.ci/run` in a fresh clone of commit 5c0b850, stopped after 95 minutes with no verdict. The
  decimator rows have no corner and stand in the tt column.
- C: `signoff sim signoff/madrona.toml trim_step --corner tt --samples 20` on the schematic trim cell.
- E: `.ci/run` in a fresh clone of commit 5c0d3bb, stopped after 50 minutes with no verdict. Its offset
  bench and trim procedure are the present ones. Its trim bench held the code on a 2 x 64 window (now
  2 x 32), and its ff_cold hold had not finished.
- G: `.ci/run` in a fresh clone of commit ea3c5d5, read from its logs while it ran and before it
  finished. Its benches are the present ones except that the overload record then ran as its own
  bench.
- F: `signoff sim` of single benches on the working tree of commit 2ab801e: `static` at tt and ff_cold
  (2 x 64 window after 20 settling bits, now 8), `model` at tt and ff_cold, `trim_search` at tt, and
  `sine` at tt in three segments.

In every run the core (`ota` and `integ1`) is simulated from its layout extraction (capacitance only)
and every other cell from its schematic.

(1) The code comes from the trim procedure below, run on the model of each corner's die at 27 C and
1.8 V, and is held on transistors at the corner.

(2) ngspice has no periodic noise analysis, so the figure is an estimate from .noise of each clock
phase, with OTA1's noise weighted by the autozero's transfer. Its contributions are plotted below.

The drawn cells are also judged alone on their extraction (run D: `signoff run signoff/ota.toml` and
`signoff run signoff/integ1.toml`, whose configurations have no ss_cold corner):

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `ota_gain`, the OTA's own DC gain | >= 66 dB | 75.77 dB | 73.97 dB | 75.95 dB |
| `integ1_ratio`, Cfb1 / Cint1 a side | 0.0245 .. 0.0255 | 0.02496 .. 0.02497 | 0.02524 .. 0.02526 | 0.02468 .. 0.02469 |

![static transfer](img/static.png)

Static transfer on transistors (extracted core) and on the model at tt and ff_cold, from the `static`
runs of run F (2 x 64 window after 20 settling bits), drawn by `python3 doc/plots.py RUN_DIR doc/img`
(`make plots` from the last sign-off run). The right panel shows reading minus applied: the slope is
the gain (0.951 at tt, 1.080 at ff_cold, from the feedback pair's MIM corner and wiring).

![spectrum](img/spectrum.png)

The model's output spectrum at the amplitude of peak SNDR at tt (-1 dBFS of 0.5 pF), from the `model`
run of run F.

The noise contributions by corner (`noise.png`, from the `noise` bench) are drawn by the same script
from a complete sign-off run, which run F is not. The figures are in the table above, and each
contribution is printed by the bench.

## Offset trim

The code is found once for each part, at 27 C and 1.8 V with the sensor at zero g, and is then held
across supply and temperature. Each reading is taken from reset. The tester sets TRIM5..TRIM0 with RSTN
low, raises RSTN, takes ten words, discards the first two (the filter's fill) and averages the other
eight, which gives the imbalance in fF as mean(DATA) / 125^3 x 500 fF. A reading takes 1.25 ms.

1. Read at code 0. The sign of the code is that of this reading (+ for zero).
2. For bit 4 down to bit 0, read at the magnitude found so far with this bit set, and keep the bit if
   the reading still has the sign of step 1 or is zero.
3. Read at the code one step larger in magnitude (at most 31), and keep it if its reading is smaller
   in magnitude. The search keeps a bit only while the sign holds, so it stops at or below the ideal
   magnitude, and this final comparison brings the result within half a step.
4. Fit a line through every reading against its code. Its slope is the die's step.
5. Write the code.

A part takes at most seven readings, since a code already read is not read again.

The procedure refuses the part, and writes no code, when:

| case | refused when |
|---|---|
| count | a reading does not hold exactly ten words |
| garbled word | a word is not a number, is not finite or is not an integer |
| range | a word does not fit 22 bits or lies beyond +-125^3 |
| rail | every word after the fill sits at +125^3 or at -125^3 (loop held in reset or overloaded) |
| stable input | a reading lies beyond +-400 fF |
| step | the fitted step lies outside 5 to 20 fF a code (a stopped clock repeats one word at every code) |
| final reading | the final reading is more than one step from zero |

With the code that its own readings gave at 27 C and 1.8 V, a die must hold its residual offset within
+-15 fF at every corner (`residual_offset`). The budget is half a step (at most 6 fF), 2.5 fF between the
model and the transistors and 5 fF of drift over supply and temperature.

## Decimator interface and timing

Every register changes on the rising edge of CLK, and BS is sampled on that edge. Bit 1 is the first
bit sampled after RSTN rises.

| parameter | value |
|---|---|
| VALID period | 125 CLK cycles (125 us at 1 MHz, 8 kHz) |
| VALID width | 1 CLK cycle |
| first VALID | the 128th rising edge after RSTN rises |
| DATA | changes on the edge that raises VALID and holds for 125 cycles |
| word k | weighs bits 125k - 372 to 125k and appears 3 edges after bit 125k is sampled |
| fill | words 1 and 2 reach back before bit 1, where bits count as 0, and are discarded |
| latency | 186 bits of filter group delay plus 3 cycles. A step in dC is wholly in the third word after it |
| reset | DATA, VALID and OVL are 0 while RSTN is low |

RSTN clears every register asynchronously, and its release is not synchronised inside `sinc3`. It must
therefore rise away from the rising edge of CLK. The benches raise it at a falling edge, which leaves
half a cycle for recovery and removal.

OVL rises on the edge that samples the 65th identical bit in a row and falls on the edge that samples
the next differing bit. The run counter stops at 65, so OVL stays high for a run of any length. The
threshold is the parameter RUN_LIMIT (64), about three times the mean run of ~22 ones at +0.4 pF on a
cap-low die, where the runs within the stable range are longest. DATA keeps its words while OVL is high,
and OVL resets nothing. Recovery from an overload is left to the loop itself and is judged by
`overload_recovery`.

## Power-up and reset

The macro has no power-on reset and no enable. RSTN must be low while VDD and VREF rise, and the TRIM
pins must hold the code before RSTN rises. The bias starts by itself from discharged nodes within 20 us
of a 10 us or a 2 ms supply ramp (`bias_startup`, `startup_slow_ramp`). While RSTN is low both
integrators are shorted, the comparator's latch is cleared and BS reads 0.

Every simulation of the whole modulator ramps VDD and VREF together in 5 us, starts CLK at 10 us and
raises RSTN at 14.5 us, on a falling edge of CLK after four and a half cycles. No other sequence has been
simulated, so CLK must run for at least that long with RSTN low. The first decision after RSTN rises appears on BS after
the next P1. The static and trim benches read after the first 20 bits, the offset bench after 8.

TRIM is a static input. It changes only while RSTN is low, as in every reading of the trim procedure.

## Layout

The first integrator's switches and capacitors (`integ1`) and the OTA (`ota`, used for OTA1 and OTA2)
are drawn. The other cells exist as schematics only.

| cell | area | devices |
|---|---|---|
| `integ1` | 91,768 um^2 | 86 |
| `ota` | 15,093 um^2 | 62 |

In `integ1`, Cint1 (ten 1 pF units a side) and Ch (eight a side) share one common-centroid array inside
a ring of dummy units. Cfb1 is two units a side, placed ABBA with dummies. A grounded shield runs between
every two signal tracks.

![integ1](img/integ1.png) ![ota](img/ota.png)
