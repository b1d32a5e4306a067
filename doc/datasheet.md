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
| ST | input | VDD | self-test enable, sampled as CLK falls, ignored while RSTN is low |
| STDIR | input | VDD | self-test direction, sampled with ST: 0 pulls towards E1 and E4 (positive dC), 1 towards E2 and E3 |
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
| GAIN[9:0] | input | CLK | sensitivity trim code G, two's complement (-512 to +511) |
| DATA[21:0] | output | CLK | output word, two's complement: the sinc3 word times 1 + G/1024, rounded to nearest with ties away from zero and saturated at -2^21 and 2^21 - 1 |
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

Every row of the specification and the project's own rows, from run CI: `.ci/run` in a fresh clone of
commit 6730173, table printed by `python3 doc/results_table.py` from its `spec/values.csv`. Every
transistor figure is of the whole modulator with the core (`ota` and `integ1`) simulated from its layout
extraction (capacitance only) and every other cell from its schematic. `sndr`, `dynamic_range` and
`trim_convergence` come from the model with the corner's block parameters. An empty cell is a corner at
which the row is not judged. The decimator rows have no corner and stand under tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| `supply_current` | <= 700 uA | 359.6 |  |  |  |
| `sine_tracking` | <= 0.5 % of FS | 0.0669 |  |  |  |
| `residual_offset` | -15 .. 15 fF | 0 | 2.841 | 2.841 | -2.841 |
| `offset_untrimmed` | -20 .. 20 fF | -3.692 .. 0.3779 |  |  |  |
| `linearity` | <= 0.5 % of FS | 0.0061 | 0.0666 | 0.0242 | 0.0484 |
| `ota1_gain` | >= 66 dB | 75.76 | 73.96 | 75.16 | 75.95 |
| `ota1_phase_margin` | >= 60 deg | 85 | 87.41 | 88.09 | 81.33 |
| `noise` | <= 100 aF rms | 74.78 | 78.4 | 57.37 | 70.93 |
| `sndr` | >= 64 dB | 72.91 | 72.56 | 75.29 | 72.33 |
| `dynamic_range` | >= 74 dB | 73.93 | 73.48 | 76.21 | 74.35 |
| `model_agreement` | <= 0.5 % of FS | 0.436 | 0.1817 | 0.5208 | 0.4603 |
| `trim_convergence` | <= 1 steps | 0 | 0 | 0 | 0 |
| `gain` | 0.8 .. 1.2 | 0.9563 | 0.8439 | 0.844 | 1.087 |
| `ota1_cm_phase_margin` | >= 60 deg | 83.58 | 90.77 | 87.2 | 80.52 |
| `ota2_phase_margin` | >= 60 deg | 67.3 | 67.7 | 67.32 | 65.64 |
| `ota2_cm_phase_margin` | >= 60 deg | 68.91 | 69.03 | 69.29 | 68.73 |
| `vcm_phase_margin` | >= 60 deg | 90.04 | 90.08 | 89.99 | 90.04 |
| `bias_startup` | <= 20 us | 0 | 0 | 0.925 | 0 |
| `decimator_bench` | <= 0 | 0 |  |  |  |
| `decimator_reset` | <= 0 | 0 |  |  |  |
| `decimator_routed` | <= 0 | 0 |  |  |  |
| `decimator_setup` | >= 0 ns | 677 |  |  |  |
| `decimator_hold` | >= 0 ns | 0.2338 |  |  |  |
| `selftest_model_response` | 35 .. 70 fF | 48.56 | 43.27 | 43.03 | 55.17 |
| `selftest_response` | 35 .. 70 fF | 48.56 |  |  |  |
| `selftest_model_agreement` | <= 10 % | 0 |  |  |  |
| `selftest_sensing` | <= 0.3 fC | 0.0042 | 0.0135 | 0.002 | 0.0036 |
| `selftest_pull` | 0.25 .. 0.4 of the clock | 0.3456 | 0.349 | 0.3474 | 0.3446 |
| `sensitivity_trim` | <= 0.2 % | 0.0242 | 0.1719 | 0.0268 | 0.1985 |
| `sensitivity_range` | <= 0 readings | 0 | 0 | 0 | 0 |
| `phases_gap` | >= 5 ns | 9.83 | 14.17 | 13.32 | 5.6 |
| `phases_lead` | >= 1 ns | 2.45 | 3.33 | 4.14 | 1.66 |
| `phases_window` | >= 5 ns | 8.65 | 12.81 | 12.09 | 5.57 |
| `selftest_window_short` | >= 250 ns | 344.1 | 346.7 | 346 | 344.8 |
| `selftest_window_long` | <= 400 ns | 345.2 | 349.6 | 346.1 | 345.9 |
| `selftest_precharge` | >= 100 ns | 144 | 134.8 | 139.2 | 148.1 |
| `selftest_timer_edges` | 2 .. 2 edges | 2 | 2 | 2 | 2 |
| `noise_fast_hot` | <= 100 aF rms |  |  |  | 95.87 .. 97.3 |
| `startup_slow_ramp` | <= 20 us | 0 | 0 | 0 | 0 |
| `startup_live_match` | <= 5 % | 0.0007234 | 0.0003273 | 0.00678 | 0.0001823 |
| `swing_v1` | <= 0.15 V a side | 0.0355 |  |  | 0.0324 |
| `swing_v2` | <= 0.15 V a side | 0.0806 |  |  | 0.083 |
| `comparator_decided` | <= 0 cycles | 0 | 0 | 0 | 0 |
| `comparator_kept` | <= 0 changes | 0 | 0 | 0 | 0 |
| `overload_recovery` | <= 200 cycles |  |  |  | 71.93 |
| `trim_dnl` | -2.5 .. 2.5 fF | -0.3671 .. 0.4285 |  |  |  |
| `decimator_gain` | <= 0 words | 0 |  |  |  |

(1) `residual_offset`: the code comes from the trim procedure below, run on the model of each corner's
die at 27 C and 1.8 V, and is held on transistors at the corner with +0.21 pF applied.

(2) `noise` and `noise_fast_hot`: ngspice has no periodic noise analysis, so the figure is an estimate
from .noise of each clock phase. The electrodes and the feedback pair contribute the charge that they
sample at the end of P1, read as the current through the electrode pins and through Cfb1's units. Each
is taken as it reaches the integrator, (E1 + E2) - (E3 + E4) and Cfb1a - Cfb1b, so the mass's and
VCM's noise, which sits on every electrode and on both feedback capacitors alike, leaves no charge.
OTA1's noise is weighted by the autozero's transfer. The worst case of the range is fast and hot.
`noise_fast_hot` runs ff_cold's process and passives at 125 C and reads 97.30 aF at 1.98 V and
95.87 aF at 1.62 V in run CI (extracted core). Its column is ff_cold's, although it does not run at
-40 C. The contributions at the four corners are plotted below.

(3) `offset_untrimmed` and `trim_dnl`: mean -3 sigma .. mean +3 sigma over 20 fixed-seed mismatch
samples at tt.

The drawn cells are also judged alone on their extraction, in the same run CI (`signoff run
signoff/ota.toml` and `signoff run signoff/integ1.toml`, whose configurations have no ss_cold corner):

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `ota_gain` | >= 66 dB | 75.771 dB | 73.967 dB | 75.952 dB |
| `integ1_ratio` | 0.0245 .. 0.0255 | 0.0249591 .. 0.0249671 | 0.0252451 .. 0.0252598 | 0.0246859 .. 0.0246861 |

![static transfer](img/static.png)

Static transfer on transistors (extracted core) and on the model, from the `static` runs of run CI
(2 x 128-bit windows after 8 settling bits), drawn by `python3 doc/plots.py RUN_DIR doc/img` (`make
plots` from the last sign-off run). The right panel shows reading minus applied: the slope is the gain,
from the feedback pair's MIM corner and wiring.

![spectrum](img/spectrum.png)

The model's output spectrum at the amplitude of peak SNDR at tt, from the `model` run of run CI.

![noise](img/noise.png)

The noise estimate's contributions by corner, from the `noise` runs of run CI.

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

## Sensitivity trim

The output's gain moves with the feedback MIM (static gain 0.84 to 1.09 over the corners) and, in the
product, with the sensor's own sensitivity. Both are pure gain errors, so the trim is digital. The
decimator multiplies each word by 1 + G/1024 with the signed 10-bit code GAIN[9:0] (-512 to +511, steps
of 0.098 %, range -50 % to +49.9 %), rounds to nearest with ties away from zero and saturates at the
22-bit limits. The target is 4,000,000 LSB a nominal pF, which a nominal die with a nominal sensor
reaches at G = 25.

The tester runs the procedure after the offset trim, at 27 C and 1.8 V with GAIN = 0 (`trim/sensitivity.py`):

1. Read the output with the known stimulus +0.25 pF times the sensor factor s applied, then with
   -0.25 pF times s. Each reading is taken as the offset trim's readings are.
2. Take S, the words per nominal pF of stimulus, from the two readings, and G = round(1024 (T / S - 1))
   with T = 4,000,000.
3. Write G and read the + stimulus once more. The confirming reading must lie within half a code and the
   modulator's noise of T.

The procedure refuses the part, and writes no code, when a reading is garbled (as in the offset trim),
when the readings are in the wrong order or of the wrong sign, when their difference is below a quarter
of the expected one (a stuck mass or an open electrode), when the code falls outside -512 to +511, and
when the confirming reading misses its tolerance. It never clamps a code.

The trimmed range is the loop's stable input divided by the largest sensor factor: about +-0.30
nominal pF on a cap-low die with s = 1.15. A stimulus beyond it reads as overloaded (OVL) or as a
saturated word, never as a wrong word within the range (`sensitivity_range`).

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| sensitivity error after trim, worst of s = 0.85, 1, 1.15 | 0.024 | 0.172 | 0.027 | 0.199 | 0.2 % | `sens_trim`, CI of 2f7c099, model |
| code G for s = 1 | 77 | 222 | 222 | -57 | -512 to +511 | as above |
| trimmed range (stable input / 1.15) | 0.365 | 0.413 | 0.413 | 0.321 | nominal pF | as above |

## Self-test

With ST high the macro pulls the proof mass by a known electrostatic force, so a stuck mass, an open
electrode or a dead channel shows in the output. No switch is added. The electrodes' precharge switches
work in two pairs, (E1, E4) and (E2, E3). With ST low both pairs follow P1. With ST high the pulled pair
(E1 and E4 for STDIR = 0, E2 and E3 for STDIR = 1) is precharged from the start of P1 as usual, while
the other pair stays at the mass's potential through a force window and is precharged only in the rest
of P1. The pulled pair's two electrodes move by +0.6 V and -0.6 V through equal capacitors, so no net
charge reaches the mass node, and at the end of every P1 all four electrodes carry the same charge as
with ST low. The force comes from VREF and does not move with the supply.

The force window is a fixed fraction of the clock. One current charges a 0.6 pF MIM capacitor through
P2 and a matched 0.4 pF capacitor from the start of P1, and a comparator ends the window where the
second reaches the first's held voltage, at 2/3 of P2 plus the comparator's delay (`sttimer`). The timer
draws no current while ST is low. ST and STDIR are sampled as CLK falls, so a window is never cut short,
and both are cleared while RSTN is low. The first full window is in the P1 that follows the sampling
edge.

| parameter | tt | ss_hot | ss_cold | ff_cold | unit | run |
|---|---|---|---|---|---|---|
| force window, STDIR = 0 or 1, shorter | 344.1 | 346.7 | 346.0 | 344.8 | ns | `phases`, CI of 2f7c099, schematic |
| force window, longer | 345.2 | 349.6 | 346.1 | 345.9 | ns | as above |
| precharge window left to the late pair | 144.0 | 134.8 | 139.2 | 148.1 | ns | as above |
| net pull, share of the clock | 0.3456 | 0.3490 | 0.3474 | 0.3446 | | `stsense`, CI of 2f7c099, extracted core |
| charge into P2, ST high against low | 0.0042 | 0.0135 | 0.0020 | 0.0036 | fC | as above, at +0.21 pF and trim code 21 |

The window moves by 2/3 of any change of P2's length and the precharge window by 5/3 of it, since P1
shortens as P2 grows. With P2 5 % longer than half the clock the precharge window falls under 100 ns at
ss_hot and ss_cold (`benches/sttimer.sp`, schematic), so CLK must keep its 50 % duty cycle.

On the bench sensor with mechanics (2 pF an electrode at a 2 um gap, 10 N/m, 20 kHz, damping ratio
0.7, about 2.5 fF a g) the mean force is (Tst / T) x (1/2) x 2 x (0.6 V)^2 x dC/dx towards the pulled
side. The electrodes' bias lowers the spring by about 0.23 N/m with ST high. A tester reads R+ with
STDIR = 0 and R- with STDIR = 1, each after 80 cycles of settling, and takes (R+ - R-) / 2.

| figure | tt | ss_hot | ss_cold | ff_cold | limit | source |
|---|---|---|---|---|---|---|
| response (R+ - R-) / 2, transistors | 48.56 | | | | 35 to 70 fF | `selftest`, CI of 2f7c099, extracted core |
| response, model from this corner's windows | 48.56 | 43.27 | 43.03 | 55.17 | 35 to 70 fF | `model`, CI of 2f7c099, model |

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

The sensitivity trim multiplies each word by 1 + G/1024 in one registered multiply that stands in
place of the output register, so DATA and VALID keep the timing above. GAIN is timed as an input
launched on CLK. A code set on one edge of CLK applies from the next word on. At G = 0 DATA is the
sinc3 word itself.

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
| `integ1` | 92,308 um^2 | 90 |
| `ota` | 15,093 um^2 | 62 |

In `integ1`, Cint1 (ten 1 pF units a side) and Ch (eight a side) share one common-centroid array inside
a ring of dummy units. Cfb1 is two units a side, placed ABBA with dummies. A grounded shield runs between
every two signal tracks.

![integ1](img/integ1.png) ![ota](img/ota.png)
