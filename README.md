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

RESULTS_TABLE

## Set-up and the two commands

Needs: xschem, ngspice 45, make, Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and
the project's sign-off tool `signoff`, which judges every figure against the locked specification.
Only a run whose last line reads **SIGNOFF PASS** is signed off; `SIGNOFF OPEN` means every failing item
stands in `signoff/pending`.

    make typical     # the main job: the whole modulator at typical (static means, gain, INL; sine, current)
    make test        # the tests: netlists from xschem, then the measurement code's tests (pytest)

`.ci/run` does both from a clean clone (it installs what it uses), then runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`, its wall time and the simulation speed.

## Layout of the repository

| where | what |
|---|---|
| `cells/*.sch`, `cells/*.sym` | the leaf cells in xschem: `ota`, `integ1`, `trim`, `integ2`, `comparator`, `phases`, `bias`, `vcm`; sizes and their reasons beside each device |
| `spice/madrona.spice` | the whole modulator above the leaves (hand-written SPICE) |
| `benches/` | ngspice decks and the scripts of command benches; `benches/lib/` holds the bench sensor and the bench around the chip |
| `meas/` | measurement code (bitstream, sinc2 mean, static line, sine fit, loop gain, noise sum, current) |
| `tests/` | tests of the measurement code; `tests/faults/` planted faults (deliberate test bugs) |
| `signoff/` | `madrona.toml` (benches, cells, faults, own rows), `madrona.limits.toml` (the locked specification), `pending` |
| `docs/` | `failures.md` (design failures, cause, fix), `review.md` (the plan's review findings and what closes them) |
| `doc/design_review.rst` | cases from the second review of the plan |
