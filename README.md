# madrona-trim

A hard macro for an automotive accelerometer chip: a fully differential second-order switched-capacitor
sigma-delta modulator in SKY130 (1.8 V devices, VDD 1.62..1.98 V, -40..125 C) whose **autozeroed first
integrator** reads a four-electrode capacitive sensor directly. It resolves 100 aF rms in a 2 kHz band
from a 1 MHz clock (OSR 250), full scale +-0.5 pF of sensor imbalance dC = C1 - C2 - C3 + C4, and
carries a signed 6-bit MIM offset trim of 10 fF a step. The 1.2 V reference and the clock come from the
bench; everything else, bias and 0.6 V common mode included, is on the macro.

```
 VREF 1.2 V, CLK 1 MHz (bench)                    +------ BS (bitstream) --> decimator (not built yet)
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

Every figure below is on the **schematic** (the leaf cells from xschem with junction areas and
estimated wire loads; no layout is drawn yet), from the whole `signoff run` of `.ci/run` in a fresh
clone of commit dced2ea with an empty HOME on 2026-12-22 (4156 s of wall time, last line SIGNOFF OPEN).
The noise figure is an **estimate** from .noise of each clock phase (ngspice has no periodic noise
analysis). No figure here comes from the model, which is not built yet. Corners: tt (1.8 V, 27 C),
ss_hot (1.62 V, 125 C, res/cap high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low).

| row (limit) | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| gain (0.8..1.2) | 1.0005 | 0.881 | 0.882 | 1.142 | `static` |
| linearity (<= 0.5 % FS) | 0.000 % | 0.006 % | 0.030 % | 0.006 % | `static` |
| sine tracking, 500 Hz, 0.25 pF (<= 0.5 % FS) | 0.087 % | | | | `sine` |
| supply current (<= 700 uA) | 360.5 uA | | | | `sine` |
| offset before trim, mean +- 3 sigma of 20 seeds (+-20 fF) | -1.67 .. +1.77 fF | | | | `offset` |
| residual offset, +0.21 pF, held code (+-15 fF) | +0.96 fF (code 21) | +3.85 fF (17) | +3.85 fF (17) | -1.44 fF (26) | `trim` |
| first OTA DC gain (>= 66 dB) | 75.7 dB | 74.1 dB | 74.2 dB | 75.7 dB | `ota1` |
| first integrator loop phase margin (>= 60 deg) | 86.6 | 89.1 | 89.3 | 82.8 | `ota1` |
| first OTA CMFB phase margin (>= 60 deg) | 83.3 | 91.1 | 86.8 | 80.1 | `ota1` |
| second integrator loop phase margin (>= 60 deg) | 67.2 | 67.9 | 66.9 | 65.2 | `ota2` |
| second OTA CMFB phase margin (>= 60 deg) | 67.6 | 67.7 | 68.9 | 67.5 | `ota2` |
| input-referred noise, 2 kHz (<= 100 aF, estimate) | 80.4 aF | 85.8 aF | 63.2 aF | 75.3 aF | `noise` |
| vcm buffer phase margin (>= 60 deg) | 90.0 | 90.1 | 90.0 | 90.0 | `vcm` |
| bias start-up, 10 us ramp (<= 20 us) | 0 us | 0 us | 0.93 us | 0 us | `startup` |
| own: start-up after a 2 ms ramp (<= 20 us) | 0 us | 0 us | 0 us | 0 us | `startup` |
| own: peak v1 / v2 a side at +0.4 pF (<= 0.15 V) | 0.042 / 0.131 V | 0.033 / 0.058 V | 0.039 / 0.086 V | 0.038 / 0.122 V | `swing` |

- Static means at tt: -0.25012, 0.00000, +0.25012 pF for -0.25, 0, +0.25 pF applied. At the cap
  corners the reading scales with the feedback capacitors (MIM +-12%), as the gain row allows.
- The sine record is 1200 bits. Its sinc3 / 25 words from bit 100 on (half a period, both signs) fit
  an amplitude of 0.2499 pF with an offset of +0.05 fF; peak v1 / v2 a side are 0.041 / 0.065 V.
- The offset reads each seed on a 2 x 32-bit window, which on an ideal loop errs by at most ~3 fF
  (0.8 fF rms); the row's 3 sigma carries that.
- The residual offset's code comes from two transistor readings of each die at 27 C and 1.8 V (code 0,
  then the code of nominal 10 fF steps), whose difference gives the die's own step. The model's
  successive-approximation search is not built yet.
- CI's simulations took 483 core-minutes (ngspice's CPU time, every core busy), over the budget of
  200 (`signoff/pending`). The whole modulator cost 3.06 core-seconds a cycle at tt and 6.37 at ff_cold
  there, with up to 18 runs sharing 8 cores. A `signoff sim` of the static bench with seven runs on the
  machine took 1.25 core-seconds a cycle at tt and 4.46 at ff_cold.

## Set-up and the two commands

Needs: xschem, ngspice 45, make, Python 3, the SKY130 kit under `$PDK_ROOT`, and the project's
sign-off tool `signoff`, which judges every figure against the locked specification. Only a run whose
last line reads **SIGNOFF PASS** is signed off; `SIGNOFF OPEN` means every failing item stands in
`signoff/pending`. Both commands install numpy and pytest when they are missing.

    make typical     # the main job: the whole modulator at typical, static means and the sine record (~45 min)
    make test        # the tests: netlists from xschem, then the measurement code's tests (pytest)

`.ci/run` does both from a clean clone (it installs what it uses), then runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`, its wall time and each bench's core time
(ngspice's own CPU time, summed over the bench's runs), their sum against the budget of 200
core-minutes, and the whole modulator's core-seconds a clock cycle at each corner.

## Layout of the repository

| where | what |
|---|---|
| `cells/*.sch`, `cells/*.sym` | the leaf cells in xschem: `ota`, `integ1`, `trim`, `integ2`, `comparator`, `phases`, `bias`, `vcm`; sizes and their reasons beside each device |
| `spice/madrona.spice` | the whole modulator above the leaves (hand-written SPICE) |
| `benches/` | ngspice decks and the scripts of command benches; `benches/lib/` holds the bench sensor and the bench around the chip; `benches/coretime.py` sums each bench's core time |
| `meas/` | measurement code (bitstream, sinc2 mean, static line, sine fit, loop gain, noise sum, current) |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults (deliberate test bugs) |
| `signoff/` | `madrona.toml` (benches, cells, faults, own rows), `madrona.limits.toml` (the locked specification), `pending` |
| `doc/` | `failures.md` (design failures, cause, fix), `review.md` (the plan's review findings and what closes them), `design_review.rst` (cases from the second review of the plan) |
