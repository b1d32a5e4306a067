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
```

In P1 the electrodes are precharged (E1, E3 to VREF; E2, E4 to VSS), the summing nodes SA/SB sit at
0.6 V and OTA1 is closed around its storage capacitors Ch (8 pF a side), which hold its offset and
flicker noise; in P2 the electrodes, the feedback pair (Cfb1a + Cfb1b = 0.5 pF) and the selected trim
units dump their charge into SA/SB and OTA1 integrates it on Cint1 (10 pF) through Ch, so its offset
cancels. The second integrator (Cint2 = Cs2 = 4 pF, Cfb2 = 0.1 pF) and a regenerative latch close a
second-order loop with NTF = (1 - z^-1)^2. The bitstream's density of ones rises with dC:
dC = (2 mean(BS) - 1) x 0.5 pF.

## Results

No complete `.ci/run` of the present commit is recorded here: the figures below come from the runs
named in the last column, each on the **extracted core** (`ota` and `integ1` from their layouts,
capacitance only; every other cell from its schematic) unless it says otherwise. Figures marked
*model* come from the Python model with the corner's block parameters; the noise figure is an
**estimate** from .noise of each clock phase (ngspice has no periodic noise analysis). Corners: tt
(1.8 V, 27 C), ss_hot (1.62 V, 125 C, res/cap high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V,
-40 C, low).

| row (limit) | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| offset before trim, mean +- 3 sigma of 20 seeds (+-20 fF) | -3.60 .. +1.90 fF | | | | E |
| residual offset, +0.21 pF, code from the trim procedure (+-15 fF) | 0.00 fF (code 21) | +3.79 fF (17) | +4.74 fF (17) | +0.95 fF (26) | G (1) |
| first OTA DC gain (>= 66 dB) | 75.8 dB | 73.9 dB | 75.1 dB | 76.0 dB | E |
| first integrator loop phase margin (>= 60 deg) | 85.0 | 87.5 | 88.0 | 81.3 | E |
| first OTA CMFB phase margin (>= 60 deg) | 83.6 | 90.7 | 87.2 | 80.5 | E |
| second integrator loop phase margin (>= 60 deg) | 67.3 | 67.7 | 67.4 | 65.6 | F, A |
| second OTA CMFB phase margin (>= 60 deg) | 68.9 | 69.1 | 69.4 | 68.7 | F, A |
| input-referred noise, 2 kHz (<= 100 aF, estimate) | 80.1 aF | 85.1 aF | 62.7 aF | 75.3 aF | G |
| gain (0.8..1.2) and linearity (<= 0.5 % FS) | 0.951, 0.048 % | 0.842, 0.048 % | | 1.082, 0.048 % | G |
| model against transistors, static means (<= 0.5 % FS) | 0.385 % | 0.144 % | | 0.144 % | G |
| peak SNDR, 500 Hz (>= 64 dB, model) | 72.4 dB | 71.9 dB | | 71.9 dB | G |
| dynamic range (>= 74 dB, stretch, model) | 73.3 dB | 72.8 dB | | 73.9 dB | G |
| trim search, +0.21 / -0.17 pF (<= 1 step, model) | 0 / 0 steps | 0 / 0 | 0 / 0 | 0 / 0 | G |
| sine tracking, 500 Hz, 0.25 pF (<= 0.5 % FS) | 0.098 % | | | | F (2) |
| supply current (<= 700 uA) | 360.9 uA | | | | F (2) |
| vcm buffer phase margin (>= 60 deg) | 90.0 | 90.1 | 90.0 | 90.0 | A |
| bias start-up, 10 us ramp (<= 20 us) | 0 us | 0 us | 0.93 us | 0 us | A |
| own: start-up after a 2 ms ramp (<= 20 us) | 0 us | 0 us | 0 us | 0 us | A |
| own: phases gap / lead / comparator window (>= 5 / 1 / 5 ns) | 10.6 / 3.2 / 10.9 | 16.2 / 5.2 / 16.6 | 14.7 / 5.0 / 14.6 | 7.3 / 2.3 / 7.2 | A |
| own: peak v1 / v2 a side at +0.4 pF (<= 0.15 V) | 0.036 / 0.080 V | | | | G |
| own: trim array DNL, 3 sigma of 20 seeds (+-2.5 fF) | -0.38 .. +0.33 fF | | | | C (schematic) |
| decimator: words unlike the reference model, unknown outputs after reset | 0 of 280, 0 in 6000 edges | | | | A |
| decimator: route violations, setup / hold slack (slow and fast) | 0, 690.9 / 0.18 ns | | | | A |

Runs:
- A: `.ci/run` in a fresh clone of commit 5c0b850, stopped after 95 minutes (no verdict).
- C: `signoff sim signoff/madrona.toml trim_step --corner tt --samples 20`, schematic trim cell.
- E: `.ci/run` in a fresh clone of commit 5c0d3bb, stopped after 50 minutes (no verdict); its
  offset bench and trim procedure are the present ones, and its trim bench held the code on a
  2 x 64 window (now 2 x 32). The ff_cold hold had not finished.
- G: `.ci/run` in a fresh clone of commit ea3c5d5, read from its logs while it ran; it had not
  finished when these figures were taken (ss_cold static and model, sine, ff_cold swing and overload
  still running). Its benches are the present ones except that the overload record then ran as its
  own bench.
- F: `signoff sim` of single benches on the working tree of commit 2ab801e: `static` at tt and
  ff_cold (2 x 64 window after 20 settling bits, now 8), `model` at tt and ff_cold, `trim_search`,
  `ota2` and `noise` at tt, and `sine` at tt.

(1) The code comes from the trim procedure run on the model of each corner's die at 27 C and 1.8 V
(`trim/procedure.py`), held on transistors at the corner.
(2) The sine in three segments side by side, each from reset with the sensor's phase shifted; the
segments' supply current averaged over their fitted spans.

- The model's integ1 runs weigh Cint1 against the sensor's own dC: 10.53 pF at tt, against 9.99 pF
  from its MIM units, because the drawn wiring adds to it. Cfb1 follows at 0.526 pF (Cfb1a + Cfb1b),
  which is why the extracted gain is 0.951 and why the model agrees with it.
- A planted slip in integ2 (`tests/faults/integ2_cs2_unit_slip.patch`, the Cs2 units drawn 1.47 um
  instead of 31.47 um) drops the model's SNDR to 45.0 dB at tt (`signoff sim` of a patched copy).
- The offset bench prints each seed's OTA1 input offset beside the modulator's: in run E OTA1's
  offset spans -1.40 .. +2.27 mV over the 20 seeds while the modulator reads -1.89 .. +0.95 fF, so
  the autozero's cancellation is visible seed by seed.
- CI's simulation is well over its budget of 200 core-minutes (`signoff/pending`): on a loaded machine
  a cycle of the whole modulator costs 4 to 7 core-seconds at tt and about 10 at ff_cold.

## Drawn cells

The first integrator's switches and capacitors (`integ1`) and the OTA (`ota`, used for OTA1 and OTA2)
are drawn by Magic scripts from the kit's device generators (`layout/*.tcl`, `make layout`). Both pass
DRC and LVS in their own configurations (`signoff/integ1.toml`, `signoff/ota.toml`), and every bench of
the modulator simulates their extraction (capacitance only). The pictures below are made from the GDS
by `layout/png.py` (`make png`).

| cell | area | devices | own row on the extraction |
|---|---|---|---|
| `integ1` | 91,768 um^2 (Cint1 10 and Ch 8 units of 1 pF a side, common-centroid in one array with a ring of dummies; Cfb1 2 units of 7.63 um a side, ABBA with dummies) | 86 | Cfb1/Cint1 0.02468 (ff_cold) .. 0.02526 (ss_hot), 0.0245..0.0255 |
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
| `cells/*.sch`, `cells/*.sym` | the leaf cells in xschem: `ota`, `integ1`, `trim`, `integ2`, `comparator`, `phases`, `bias`, `vcm`; sizes and their reasons beside each device |
| `spice/madrona.spice` | the whole modulator above the leaves (hand-written SPICE) |
| `layout/*.tcl` | Magic scripts that draw `ota` and `integ1` from the kit's device generators into `build/layout/` (`make layout`); `layout/png.py` makes `doc/img/*.png` from their GDS (`make png`) |
| `rtl/sinc3.sv`, `tb/` | the sinc3 decimator by 125 (SystemVerilog), its self-checking testbench and reset test under Icarus Verilog, run by `tb/rtl.py` (`make rtl`) |
| `flow/` | the decimator through the stock OpenROAD flow (sky130hd, slow and fast corners, 5 % derate): `flow/run.py` prints its violations and slacks |
| `benches/` | ngspice decks and the scripts of command benches; `benches/lib/` holds the bench sensor and the bench around the chip; `benches/coretime.py` sums each bench's core time |
| `model/` | the model of the loop (`loop.py`, the integrators' equations in the circuit's charges and voltages) and its block simulations at a corner (`blocks.py`) |
| `trim/` | the offset-trim procedure a tester runs at 27 C and 1.8 V on the decimated zero-g output |
| `meas/` | measurement code (bitstream, sinc2 mean, static line, sine fit, loop gain, noise sum, current, spectrum and SNDR, the decimator's integer words) |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults (deliberate test bugs) |
| `signoff/` | `madrona.toml` (benches, cells, faults, own rows), `madrona.limits.toml` (the locked specification), `ota.toml` and `integ1.toml` (the drawn cells alone: DRC, LVS, extraction, one row each, and the planted layout fault), `pending` |
| `doc/` | `datasheet.md` (the reference manual), `failures.md` (design failures, cause, fix), `design_review.rst` (the review table: every case, its fix and the test that keeps it closed), `crossings.md` (the crossing runs), `plots.py` (the datasheet's plots from a sign-off run, `make plots`) |
