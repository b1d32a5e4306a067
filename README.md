# madrona-trim

A hard macro for an automotive accelerometer chip: a fully differential second-order switched-capacitor
sigma-delta modulator in SKY130 (1.8 V devices, VDD 1.62..1.98 V, -40..125 C) whose **autozeroed first
integrator** reads a four-electrode capacitive sensor directly. It resolves 100 aF rms in a 2 kHz band
from a 1 MHz clock (OSR 250), full scale +-0.5 pF of sensor imbalance dC = C1 - C2 - C3 + C4, and
carries a signed 6-bit MIM offset trim of 10 fF a step. The 1.2 V reference and the clock come from the
bench; everything else, bias and 0.6 V common mode included, is on the macro.

```
 VREF 1.2 V, CLK 1 MHz (bench)                    +------ BS (bitstream) --> sinc3 / 125 (rtl/sinc3.sv)
                                                  |
 E1 E2 --[sw]--> SA --Ch--> +------+  v1  +-------+--+  v2  +------------+   Y
 E3 E4 --[sw]--> SB --Ch--> | OTA1 |----->| integ2   |----->| comparator |---+--> steering of Cfb1, Cfb2
 PM <-- vcm (0.6 V)         +------+      | OTA2     |      | latch + SR |
 TRIM[5:0] -> trim array -> SA/SB         +----------+      +------------+
 Cint1, Cfb1 on SA/SB                     phases: P1 P2 (+early, complements), LAT   bias: constant-gm
 ST, STDIR -> phases: electrode pairs (E1, E4), (E2, E3) <- sttimer (force window, 2/3 of P2)
```

In P1 the electrodes are precharged (E1, E3 to VREF; E2, E4 to VSS), the summing nodes SA/SB sit at
0.6 V and OTA1 is closed around its storage capacitors Ch (8 pF a side), which hold its offset and
flicker noise; in P2 the electrodes, the feedback pair (Cfb1a + Cfb1b = 0.5 pF) and the selected trim
units dump their charge into SA/SB and OTA1 integrates it on Cint1 (10 pF) through Ch, so its offset
cancels. The second integrator (Cint2 = Cs2 = 4 pF, Cfb2 = 0.1 pF) and a regenerative latch close a
second-order loop with NTF = (1 - z^-1)^2. The bitstream's density of ones rises with dC:
dC = (2 mean(BS) - 1) x 0.5 pF.

An electrostatic self-test pulls the proof mass on demand. With ST high, one electrode pair (E1 and
E4 for STDIR = 0, E2 and E3 for STDIR = 1) is precharged from the start of P1 while the other floats at
the mass's potential through a force window of 2/3 of P2 (about 345 ns) and is precharged in the rest
of P1, so the mass is pulled towards the first pair and the output moves by about 50 fF on the bench
sensor with mechanics. What is sensed at the end of P1 is unchanged. The datasheet's "Self-test"
section gives the pins, the timing and the response at each corner.

A sensitivity trim after the decimator multiplies each word by 1 + G/1024 (signed 10-bit GAIN), so that
every die reads 4,000,000 LSB a nominal pF whatever its feedback capacitors and its sensor's
sensitivity. The tester sets G from two known stimuli after the offset trim (datasheet, "Sensitivity
trim").

## Results

The table is printed by `python3 doc/results_table.py build/signoff/madrona/spec/values.csv` from
run CI: `.ci/run` in a fresh clone of commit 6730173 with an empty HOME, on 8 cores of this machine
(3419 s wall time). Every transistor figure comes from the whole modulator with the **extracted core**
(`ota` and `integ1` from their layouts, capacitance only) and every other cell from its schematic;
`sndr`, `dynamic_range` and `trim_convergence` come from the **model** (the loop's equations with the
corner's block parameters), and `noise` is an **estimate** from .noise of each clock phase (ngspice has
no periodic noise analysis). The decimator rows have no corner and stand under tt. Mismatch rows give
mean -3 sigma .. mean +3 sigma of 20 seeds at tt. Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C,
res/cap high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low). `noise_fast_hot` stands
under ff_cold but runs its process and passives at 125 C, at 1.62 and 1.98 V.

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

Notes on the figures of run CI:
- Simulation budget, as `benches/coretime.py` printed it in run CI: 7934 whole-modulator cycles
  in 75 runs (at most 9,000), 384 ngspice runs, 270.1 core-minutes; longest chain: sine at tt, 1195
  cycles, started 1 s after the first run; runs at once: at most 8 on 8 cores; ff_cold against tt a
  cycle: 0.74. `make cost` (doc/cost.md, run on 0a1fe98's tree) records the cost a cycle against the
  circuit of ba3f904 side by side: 2.22x less at tt and 6.28x less at ff_cold.
- Run CI ended SIGNOFF OPEN for `madrona`: only `model_agreement` missed, at ss_cold (0.5208 % of FS
  against 0.5 %; met at the other corners), and it stands in `signoff/pending` with its three recorded
  attempts. `integ1` and `ota` ended SIGNOFF PASS.
- `dynamic_range` is a stretch row and stays unmet at tt and ss_hot (`signoff/pending`).
- Noise is worst at the fast, hot end of the range. With ff_cold's process and passives at 125 C the
  estimate reads 97.30 aF at 1.98 V and 95.87 aF at 1.62 V (`noise_fast_hot`, extracted core), against 78.4 aF at
  ss_hot. The electrodes and the feedback pair enter it as the charge they sample, read
  differentially (datasheet, note 2 of "Results").
- Self-test rows: `selftest_response` and `selftest_model_agreement` come from one 421-cycle transient
  on the bench sensor with mechanics at tt (extracted core); the model's prediction from this corner's
  force windows read the same 48.56 fF, since both readings fall on the 2 x 64 window's 0.24 fF grid.
  `selftest_model_response` is the model's at every corner, and the window rows come from `phases`
  (whole modulator) and `sttimer` (the timer alone), schematic.
- Sensitivity rows come from the model (`sens_trim`), trimmed at 27 C and 1.8 V and held at the
  corner, for sensor factors 0.85, 1 and 1.15; the trimmed range on the cap-low die (ff_cold) is
  0.3211 nominal pF. The same procedure on transistors (`make sens_trim`) has not been run to its end.
- The offset bench prints each seed's OTA1 input offset beside the modulator's, so the autozero's
  cancellation shows seed by seed.
- Six planted faults are caught (`signoff run`, faults checks): the integ2 slip, the start-up gate, the
  sinc3 comb delay, the crossed electrode pairs (by `selftest_pull`) and the gain stage's truncation
  in `madrona`, and the integ1 steering slip in `integ1`.
- Crossings (`make crossings`, doc/crossings.md, run on the working tree before commit a88c01a, before
  the E1 and E3 precharge switches were widened): every block's shortest bench, the timer and the
  self-test windows included, meets its rows at the four crossings.

## Drawn cells

The first integrator's switches and capacitors (`integ1`) and the OTA (`ota`, used for OTA1 and OTA2)
are drawn by Magic scripts from the kit's device generators (`layout/*.tcl`, `make layout`). Both pass
DRC and LVS in their own configurations (`signoff/integ1.toml`, `signoff/ota.toml`), and every bench of
the modulator simulates their extraction (capacitance only). The pictures below are made from the GDS
by `layout/png.py` (`make png`).

| cell | area | devices | own row on the extraction |
|---|---|---|---|
| `integ1` | 92,308 um^2 (Cint1 10 and Ch 8 units of 1 pF a side, common-centroid in one array with a ring of dummies; Cfb1 2 units of 7.63 um a side, ABBA with dummies) | 90 | Cfb1/Cint1 0.02468 (ff_cold) .. 0.02526 (ss_hot), 0.0245..0.0255 |
| `ota` | 15,093 um^2 | 62 | DC gain 73.97 (ss_hot) .. 75.95 dB (ff_cold), >= 66 dB |

The row figures come from `signoff run signoff/integ1.toml` and `signoff run signoff/ota.toml` on this
machine, on the extraction. In `integ1` every two signal tracks have a grounded shield between them,
and the tracks of a differential pair are drawn alike, because the first drawing coupled the electrode
and feedback tracks and read -11 fF of offset (`doc/failures.md`).

<img src="doc/img/integ1.png" width="420" alt="integ1 layout"> <img src="doc/img/ota.png" width="420" alt="ota layout">

## Set-up and the two commands

Needs: xschem, ngspice 45, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, make, Python 3 (KLayout's module for the pictures only), the SKY130 kit under
`$PDK_ROOT`, and the project's
sign-off tool `signoff`, which judges every figure against the locked specification. Only a run whose
last line reads **SIGNOFF PASS** is signed off; `SIGNOFF OPEN` means every failing item stands in
`signoff/pending`. Both commands install what Python needs when it is missing (`make setup`: pytest,
numpy, matplotlib, and pydsm with the BLAS headers it builds against).

    make typical     # the main job: the whole modulator at typical, static means first, then the sine record
    make test        # the tests: netlists from xschem, then the measurement code's tests (pytest)

`make typical` starts the 1,195-cycle sine record and the three static points side by side (four
ngspice runs, one core each); the static means and the model's agreement print first, then the sine
fit, tracking error and supply current.

`.ci/run` does both from a clean clone (it installs what it uses), then runs `signoff run` on every
configuration in `signoff/` with as many jobs as cores and prints `signoff/pending`, its wall time and,
from `benches/coretime.py`, each bench's whole-modulator cycles, ngspice runs and core time, their
sums, the longest chain of runs and when it started, the most runs at once, and the core-seconds a
cycle at each corner. It fails when the counted budget is missed: more than 9,000 whole-modulator
cycles, more runs at once than cores, a chain over 1,200 cycles or started late, or ff_cold over 1.5x
tt a cycle. `make cost` records the cost a cycle against the base circuit and the solver settings'
effect on the static means (doc/cost.md); `make crossings` runs each block's shortest bench at the
crossings (doc/crossings.md).

## Layout of the repository

| where | what |
|---|---|
| `cells/*.sch`, `cells/*.sym` | the leaf cells in xschem: `ota`, `integ1`, `trim`, `integ2`, `comparator`, `phases`, `sttimer`, `bias`, `vcm`; sizes and their reasons beside each device; `cells/gen/` writes `phases`, `sttimer` and `trim` from device lists |
| `spice/madrona.spice` | the whole modulator above the leaves (hand-written SPICE) |
| `layout/*.tcl` | Magic scripts that draw `ota` and `integ1` from the kit's device generators into `build/layout/` (`make layout`); `layout/png.py` makes `doc/img/*.png` from their GDS (`make png`) |
| `rtl/sinc3.sv`, `rtl/gain.sv`, `tb/` | the sinc3 decimator by 125 and its sensitivity gain stage (SystemVerilog), their self-checking testbenches and reset test under Icarus Verilog, run by `tb/rtl.py` (`make rtl`) |
| `flow/` | the decimator through the stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate): `flow/run.py` prints its violations and slacks |
| `benches/` | ngspice decks and the scripts of command benches; `benches/lib/` holds the bench sensor and the bench around the chip; `benches/coretime.py` sums each bench's core time |
| `model/` | the model of the loop (`loop.py`, the integrators' equations in the circuit's charges and voltages) its block simulations at a corner (`blocks.py`) and the self-test's pull on the bench sensor (`mechanics.py`) |
| `trim/` | the procedures a tester runs at 27 C and 1.8 V on the decimated output: the offset trim (`procedure.py`) and then the sensitivity trim (`sensitivity.py`) |
| `meas/` | measurement code (bitstream, sinc2 mean, static line, sine fit, loop gain, noise sum, current, spectrum and SNDR, the decimator's integer words) |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults (deliberate test bugs) |
| `signoff/` | `madrona.toml` (benches, cells, faults, own rows), `madrona.limits.toml` (the locked specification), `ota.toml` and `integ1.toml` (the drawn cells alone: DRC, LVS, extraction, one row each, and the planted layout fault), `pending` |
| `doc/` | `datasheet.md` (the reference manual), `failures.md` (design failures, cause, fix), `design_review.rst` (the review table: every case, its fix and the test that keeps it closed), `crossings.md` (the crossing runs), `plots.py` (the datasheet's plots from a sign-off run, `make plots`) |
