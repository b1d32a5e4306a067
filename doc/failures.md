# Design failures

Each failure met while designing, with its cause and its fix. Newest last.

## ota (folded cascode, SC CMFB)
- **DC gain 56.6 dB in the first cut.** Cause: input pair and cascodes at L = 0.5 um gave intrinsic
  gains of only 24..53 and a fold node of about 16 kohm. Fix: pair L = 1 um, NMOS cascodes 48/1,
  PMOS cascodes 48/2, wider sinks: 68.3 dB at tt.
- **Output common mode 11.5 mV off at tt.** Cause: the NMOS that fed the PMOS reference sat at
  1.06 V of Vds against 0.3 V in its mirrors, so every PMOS current ran about 5% high. Fix: cascode that
  reference, move the cascode bias VCN to its own half-unit branch, PMOS unit L = 2 um: within 4.2 mV
  at every corner.
- **Fold node at 0.38 V at ss_hot.** Cause: a triode-resistor bias for the NMOS cascodes rises too much
  with temperature and pushed the cascodes out of saturation near a 0.45 V output. Fix: a weak-diode
  bias. The gain across the output swing at the hot corners stayed short (62 dB at +-0.15 V a side at
  ss_hot) and was taken up again.
- **An nfet_01v8 of W = 0.4 um stopped the run.** Cause: no model bin below 0.42 um. Fix: W = 0.42 um.
- **Loop gain wrong at 1 Hz in a design bench.** Cause: 1e12 H DC-feedback inductors were not large
  enough. Fix: 1e15 H, read at 10 Hz (design benches only; the project's ota1/ota2 benches hold DC
  with 1e14-ohm resistors).

## bias (constant-gm) and vcm (VREF/2 buffer)
- **No PMOS headroom at 1.62 V.** Cause: standard-threshold PMOS need 1.15..1.26 V of Vsg at 5 uA.
  Fix: lvt PMOS throughout.
- **bias cascodes in triode at ss_hot.** Cause: the 1/8-wide diode that biases the PMOS cascodes set
  their gate too low (0.09 V across a cascode). Fix: that diode 2/2.
- **Bias current moved 4..6% over 1.62..1.98 V.** Cause: M2's drain followed VDD and its DIBL is
  amplified with only ~70 mV across R. Fix: lvt NMOS cascodes and a better cascode bias: 0.5..0.7%.
- **vcm loop gain collapsed (31 dB at tt, 16 dB at the fast-hot crossing) and VCM sat 7 mV high.**
  Cause: a strongly inverted 4/4 NMOS mirror (Vgs 0.75..0.96 V) squeezed the input pair. Fix: mirror
  16/8, whose Vgs of ~0.65 V matches VCM.
- **A design bench missed 16 pF of the buffer's load.** Cause: ngspice's `sw` switches do not load an
  AC analysis, so the two 8 pF summing nodes reset to VCM never appeared. Fix: clocked conductances in
  that design bench (the project's vcm bench uses the real blocks).
- **Start-up took 6.3 us at ss_cold after the mirrors grew.** Cause: the start-up device could lift NB
  only to 0.53 V while 3.6 pF of PMOS gate discharged through nanoamps. Fix: an lvt start-up device from
  PB to NB and a weak (1/4) release device: 0.93 us.
- **Mismatch too large (bias sigma 5.8%, VCM sigma 1.3 mV).** Cause: 8/2 mirrors and a 40/2 pair. Fix:
  16/4 mirrors, 40/4 pair and a 16/8 NMOS mirror: 3.7% and 1.0 mV (30 seeds at tt).

## comparator and phases
- **Comparator offset sigma 7.5 mV with an 8/0.35 lvt pair.** Cause: the pair ran at high overdrive
  with little area. Fix: a 40/0.8 pair against a W = 4 tail: sigma 2.4 mV (30 seeds at tt). It costs
  more common-mode kickback and ~0.15 uA of leakage while LAT is high.
- **Early-phase lead spread 2.1x over the corners (2.06 ns at ff_cold to 4.35 ns at ss_hot).** Cause:
  the RC delay spreads ~1.75x, and the inverter reading the slow RC ramp and the NOR's series PMOS were
  slow at ss. Fix: an NMOS-strong detector with a squaring stage, P taken from the delayed phase
  instead of a NOR, a wider charge switch: 2.08..3.97 ns.
- **A PMOS-strong detector made the lead worse (4.2 ns at ss_hot).** Cause: its weak NMOS pulled the
  output down too slowly. Fix: replaced as above.

- (ota, continued) **Gain across the output swing short at the hot corners (62 dB at +-0.15 V a side,
  ss_hot).** Cause: the NMOS side (gm5 ro5 (ro3 || ro1), ~3 Mohm against ~20 Mohm on the PMOS side)
  limited the gain. Fix: input pair 240/1.5, fold sinks 144/3, NMOS cascodes 80/2.5, folding branches
  at 2 units: 75.7 dB at tt, >= 73.6 dB at every corner and the fast-hot crossing, >= 70.7 dB across
  +-0.1 V a side.
- (ota) **Differential phase margin fell to 65.5 deg at ff_cold with 128/4 NMOS cascodes.** Cause: ~3 pF
  of cascode gate on the fold node put a pole near 18 MHz. Fix: 80/2.5: 78 deg.
- (ota) **Common-mode loop slowed (unity 4.2 MHz) with 128/4 sinks.** Cause: 8.7 pF of sink gate on
  `cmfb` lowered the sense gain. Fix: sinks at L = 3, W/L = 48: CM error <= 5.3 mV.
- (ota) **Large-step settling tail of 74 ppm at 470 ns (0.4 V step, ss_hot).** Cause: a cascode cut off
  while slewing, its fold node jumped ~0.8 V and kicked the cascode gate bias through the larger gates;
  a 5 uA diode restored it slowly. Fix: that bias branch at 15 uA: 9 ppm.
- (ota) **Doubled CMFB sense capacitors slowed the SC CMFB's convergence (17 mV error at 13 us).**
  Cause: a smaller refresh-to-sense ratio. Fix: reverted.

## whole modulator
- **Feedback steering drawn with the wrong sign (integ1 and integ2, first draft).** Cause: a feedback
  capacitor whose far plate swings (VREF -> VCM) with its near plate on the summing node moves charge
  of the opposite sign to an electrode, whose near plate swings. Fix: found by charge bookkeeping before
  the first simulation; y = 1 now puts Cfb1a on SA and Cfb1b on SB (integ1) and Cfb2b on XA, Cfb2a on
  XB (integ2). The loop equations fitted cycle by cycle to a 60 us transistor run at tt (dC = +0.25 pF)
  give a1 = 0.9993 (29.98 mV a unit), a2 = 0.9993 and b2 = 0.9997 units
  with the expected signs (the run after the comparator fixes below).
- **v2 grew to the rails (+-0.6 V a side) and v1 to 8 units in the first whole-modulator runs.** Cause:
  the loop behaved as if b2 had the wrong sign in some cycles: integ2 used the opposite of the decision
  that integ1 used. Found by fitting the loop equations cycle by cycle to the transient. Three causes
  in the comparator and the simulation:
  1. The SR latch was set through plain inverters from the latch outputs, so the latch's own reset
     (LAT falling) could pulse the losing side and flip Y at the start of P1. Fix: RN and SN are NANDs
     with LAT (and a window, below).
  2. With time steps of nanoseconds, gear integration held a balanced StrongARM latch at its metastable
     point (a small input never resolved, Y stayed as it was): a numerical artifact that device noise
     never allows. Fix: the whole-modulator benches put breakpoints every 1 ns from 2 to 17 ns after each
     CLK fall, which keeps steps under 0.1 ns where the comparator decides.
  3. At reltol 1e-3 the regenerated latch occasionally flipped in a single step during its long hold
     (through P2), with nothing driving it (it did not at reltol 1e-4, 3x slower). Fix: the decisions
     reach the SR latch only in a window of ~5 ns after LAT rises (RN = NAND3(OA, LAT, WIN)), which also
     keeps later kickback or supply disturbance of the latch away from Y. After the three fixes the loop
     equations hold cycle by cycle (largest misfit 0.2 mV).
- **The whole modulator simulated at 3 to 5 s per microsecond.** Cause: ~600 BSIM4 devices evaluated at
  ~300 time points a cycle with gear integration and the default sparse solver. Fix: trapezoidal
  integration, KLU and device bypass (same bit pattern as without bypass on a 30 us check): ~1.3 s/us
  on an idle core, ~2 s/us with all cores busy.
- **A sine sensor built from ddt() stopped the transient (time step too small) at the first clock
  edge.** Cause: ngspice's ddt in a behavioural source does not follow the engine's own integration.
  Fix: the varying part of each sensor capacitor is a voltage source driving k(t) v across a reference
  capacitor, whose current a controlled source copies between electrode and mass.
- **OTA2's loops had 52 deg (differential) and 46 deg (common-mode) of phase margin in P2.** Cause: in
  P2 OTA2 only holds its state through Cint2 (feedback ~0.77) with ~1 pF of load. Fix: 2 pF MIM on each
  OTA2 output: 67 deg and 68 deg at tt.
- **Loop-gain benches read |T| of 0.2 at 1 Hz.** Cause: the bench-only 1e14-ohm resistors that held the
  capacitor-only nodes carried the large input pair's gate leakage, which moved the OTA's outputs to
  0.03 V. Fix: 1e15 H inductors to the held values (a short at DC, a resonance near 1 mHz).
- **The common-mode loop gain read 0.01.** Cause: the injection sat at the OTA's output pins, but the
  SC CMFB closes inside the cell. Fix: the CM loop is opened at the fold sinks' gates in a bench copy of
  the cell.
- **The noise estimate read 152 aF at tt.** Cause: the probe took the voltage from the summing node to
  the OTA output, which includes the thermal noise of Cint1's output switch, not a charge on Cint1. Fix:
  the probe reads across Cint1 itself (SA - CA): 80 aF at tt.
- **The residual offset missed at ff_cold: 17.3 fF against 15 fF.** Cause: the trim bench's stand-in
  (one transistor reading at 27 C, code = reading / 10 fF) assumes 10 fF steps, but on the low-cap die a
  10 fF unit reads ~9.4 fF against the smaller feedback pair, so code 24 stays ~2 steps short of 26.
  Fix (second attempt): the stand-in takes a second reading at 27 C and 1.8 V with that first code, so
  the difference of the two readings gives this die's own step (9.30 fF on the low-cap die), and the
  code is the first reading over that step. `signoff sim` of the trim bench at each corner: code 26 and
  -1.44 fF at ff_cold, 21 and +0.96 fF at tt, 17 and +3.85 fF at ss_hot and ss_cold. The model's
  successive-approximation search replaces the stand-in when it exists.
- **The static bench timed out at ff_cold in CI.** Cause: three 291 us runs in a row at ~3.7 s per
  simulated microsecond (ff_cold's faster edges, every core busy) took ~54 minutes against a 40-minute
  limit. Fix: limit 120 minutes and the three points side by side (`signoff sim` at ff_cold: 22 minutes
  of wall time, 65 core-minutes).
- **reltol 2e-3 did not pay at ff_cold.** Tried to cut CI's core time: `static` at tt ran in 13.8
  core-minutes against 18.2 at reltol 1e-3 with the means within 0.18 fF, but at ff_cold it took 75
  core-minutes against 65, and a mean moved by 0.54 fF. Kept reltol 1e-3.
- **The sine bench ran for hours.** Cause: the time-varying sensor (a behavioural voltage source driving
  a reference capacitor, copied by a controlled current source, per electrode) ran under KLU, which with
  such sources takes ~2 ns steps: ~20 s per simulated microsecond, 1200 cycles in ~7 hours. Changing
  the integration method made no difference. Fix: the sine deck runs without KLU (default sparse
  solver). On 40 us of the whole modulator at tt, side by side, it took 66 s against 43 s for the
  static sensor with KLU.
- **ff_cold cost 3.6x tt a cycle.** Cause: the phase generator's four RC delays (res_high_po into MIM,
  tau ~14 ns) ramped slowly through high-gain detectors, which the cold makes hard to converge. Fix:
  each delay is a chain of long-channel inverters (L = 2 um; four stages for the gap, two for the
  early-phase lead), so the gap follows the logic's speed. `signoff sim` of the new `phases` bench
  (whole modulator, 18.5 us): gap 10.6 / 15.6 / 15.1 / 7.3 ns and lead 3.2 / 5.2 / 5.0 / 2.3 ns at
  tt / ss_hot / ss_cold / ff_cold (before: gap 11.5 and 9.9 ns, lead 2.4 and 2.0 ns at tt and
  ff_cold). The same 18.5 us cost 37 s at ff_cold against 45 s before; tt is unchanged (12.8 s).
  ff_cold still takes ~2.4x tt: the phase generator alone needs 28k Newton iterations at ff_cold
  against 9k at tt, and removing its steering gates alone brings that to 16k, so the cold's cost
  lies in the logic's switching itself (itl4, vntol, abstol, chgtol and trtol changed nothing much).
  The static bench at tt moved its means by -0.24, -0.42 and 0 fF. The shift holds for windows of
  2 x 64 to 2 x 128 bits, so it is a real change of the charge-injection offset with the longer
  early-phase lead, not window quantisation.
- **The overload bench ran at 5.6 s a cycle at ff_cold.** Cause: its stepped sensor was a behavioural
  source, which must run without KLU. Fix: a static sensor whose capacitors are altered between a
  `stop` and a `resume` at the step: 1234 s against 1647 s for the same 296 us, the same figures
  (loop recovery 99.9 cycles, window 177).
- **The extracted core reads -11.2 fF of offset and gain 0.957 at tt.** `signoff sim` of `static` with
  `ota` and `integ1` extracted: -0.25036, -0.01120 and +0.22808 pF (the schematic with the same 1 pF
  units read -0.25133, -0.00006 and +0.25115 pF). Cause: integ1's signal channel ran its metal3
  tracks side by side at 1 um pitch, so neighbours coupled over ~150 um: E2 to E3 6.3 fF (an
  electrode of one side into the other side's, which reads as sensor imbalance), E4 to FA 2.7 fF, FB
  to TA 16 fF, FA to FB 16 fF and TA to TB 16 fF. Summing the extracted couplings' charge into SA and
  SB over a P1 -> P2 step (a script over the extracted netlist, not committed) gave -7.1 fC of
  y-independent charge (-11.9 fF of input) and +4.5% on the feedback charge, which account for both
  figures. Fix: a VSS shield between every two signal tracks (2 um pitch), and the tracks of a pair
  (the four electrodes, FA/FB, TA/TB, SA/SB, CA/CB, OUTN/OUTP, GA/GB) drawn to the same length. The
  same sum on the new extraction: -0.9 fC (-1.5 fF). Cfb1 keeps ~20 fF of wiring across its plates a
  side (the riser pairs and the top-plate strap), +8%.
- **The first integrator's Cfb1/Cint1 left its window at the cap corners: 0.02449 at ff_cold.** Cause:
  the kit's MIM edge term moves much more than its area term between cap corners (0.03 to 0.35 fF/um
  against 1.78 to 2.23 fF/um^2), and a 7.74 um unit has 2.9x the edge per area of a 22.2 um unit, so
  the ratio of the two units moves by -2.3% / +2.2% between cap low and cap high on geometry alone.
  After the shields the drawn cell read 0.02537 to 0.02595 (tt 0.02565, +2.6%) from its own wiring.
  Fix: Cfb1's unit is 7.63 um, which centres the ratio: `integ1_alone` on the extraction reads
  0.02468 (ff_cold), 0.02496 (tt), 0.02526 (ss_hot). Units of one size for Cint1 and Cfb1 would
  remove the corner spread; the layout's 1 pF units for Cint1 and Ch stay as planned.
- **ff_cold still costs ~2.4x tt a cycle after the phase generator's repair.** Tried this time on 35 us
  of the whole modulator at ff_cold (extracted core, runs side by side): the sensor's 20 ohm set to
  0.01 ohm, a 10 nF bench decoupling capacitor on VDD, bypass=0, a maximum step of 20 ns (5 and 10 ns ran slower still and were stopped),
  and on the phase generator alone the default solver instead of KLU, gmin 1e-10, rshunt 1e9 and gear.
  None cut the Newton iterations (85.6k as it stands, 85.8k to 90.5k with the changes); the phase generator
  alone still takes 71k iterations at ff_cold against 38k at tt for 30 cycles. Dropping the bench's
  breakpoint sources with reltol 2e-3 ran 2x faster at tt but left the comparator undecided for most
  cycles (4 ones in 45 bits at +0.1 pF), which is the latch hazard above. Not fixed: CI's core time
  stays over its budget (`signoff/pending`).

- **CI did not finish within its 120 minutes (commit 4ec61ae).** Cause: single runs longer than the
  rest of CI. On the extracted core a cycle costs 1.35x the schematic's (36 us of the whole modulator
  at tt, three runs side by side on an idle machine: 90.5 s extracted, 67.1 s schematic, of which
  35 s for the first 16 us), so the sine's one 1215-cycle record ran past an hour, and the trim bench
  took three readings in a row at ff_cold. Fix: the sine in three segments of 467 bits side by side,
  each from reset with the sensor's phase shifted (the record and the fit are unchanged, 19% more
  cycles); the trim code from the procedure on the model, so one transistor run a corner; static on
  a 2 x 64 window; the longest benches first in the configuration.
- **trtol and chgtol did not pay at ff_cold.** Tried on 36 us of the whole modulator (extracted core,
  runs side by side on a loaded machine): trtol=20 ran 1.38x and chgtol=1e-12 1.36x faster than the
  defaults at tt, but together they took 723 s against 432 s at ff_cold, where CI spends most. Dropping
  the breakpoint sources (1.29x at tt) left the latch holding its output for ten cycles at dC = 0.1 pF.
  Kept the options as they were.
- **A shorter start for every bench did not settle.** Tried to save seven cycles a run (about 20
  core-minutes over CI): VDD and VREF ramped in 2 us, CLK from 3 us and RSTN at 7.5 us. In 12 us of the
  whole modulator at ss_cold (extracted core, one run), PM overshot to 0.71 V at 5 us and still read
  0.656 V when RSTN rose and 0.596 V at 12 us, so the first bits after reset would see the proof mass
  moving. Kept the start at 5, 10 and 14.5 us.
- **The overload record started last in CI.** signoff starts the benches of the locked rows first and
  the project's own rows last, so the 256-bit overload record at ff_cold (about 45 minutes under load)
  would have begun after an hour and ended past CI's limit. Fix: `static` runs it at ff_cold beside its
  three points (`benches/overload.py` holds the record and its reading), and `overload_recovery` reads
  `static.loop_recovery_cycles`.
- **The noise estimate read 102.66 aF at ff, 1.98 V, 125 C, and 101.32 aF at 1.62 V** (res and cap
  low, extracted core, `signoff sim signoff/madrona.toml noise --corner ff_cold --at temp=125`, on the
  tree of b72ce31). Cause: the electrode term took each pin's voltage from 10 kHz to 10 GHz times the
  whole 3.5 pF, 20.6 aF an electrode against 14.6 aF for the charge sqrt(kT x 3.5 pF) at 125 C. What
  the pin's spectrum adds above 1 GHz is the sensor's 20 ohm moving charge between the 1 pF pad and
  the 2.5 pF plate behind it, which leaves the electrode's charge as it was. The feedback terms read
  TA, TB, FA and FB one by one, so VCM's noise on TA and TB counted as four independent parts. Fix: the
  bench reads the sampled charges as currents through bench-only 0 V sources, at the electrode pins and
  in series with Cfb1's units, and takes them as they reach the integrator, (E1 + E2) - (E3 + E4) and
  Cfb1a - Cfb1b. One electrode alone then reads 24.0 aF, since the mass's noise sits on all four, but
  it leaves no differential charge. The same runs read 97.30 aF at 1.98 V and 95.87 aF at 1.62 V
  (electrodes 26.53 and 26.72 aF, feedback 4.11 and 4.14 aF). The row `noise_fast_hot` keeps the case.
## simulation cost (counted budget)
- **ff_cold cost 2.9x tt a cycle, and the phase generator was the cause.** `make cost` of the circuit
  of ba3f904: 3.7 core-seconds a cycle at ff_cold against 1.1 at tt, 4170 Newton iterations a cycle
  against 1230. The phase generator alone (loaded by capacitors) took 3530 iterations a cycle at
  ff_cold and 930 at tt. Bisected on a lean redraw of it (88 transistors): the cost went with
  temperature (1450 at tt and -40 C, 690 at ff and 27 C), and it vanished when the nfets of the logic
  were 0.22 um or longer (710 at ff_cold with 0.3 um, 670 with only the nfets at 0.3 um). Every edge of
  a 0.15 um nfet took about three times the iterations at -40 C, and the whole modulator pays every
  iteration of every edge. Fix: every logic nfet at 0.25 um (phases, comparator, trim).
- **The phase generator held 184 transistors and its edges came in long cascades.** Fix: a lean
  redraw (96): one long-channel stage for the early-phase lead, three for the gap, each followed by a
  squaring inverter, single-stage drivers, LAT straight from its NOR, the steering gated on the delayed
  phase. `phases` bench: gap 5.9 (ff_cold) to 13.8 ns (ss_cold), lead 1.42 to 4.0 ns, window 5.8 to
  12.8 ns.
- **The comparator's own window was a slow RC ramp into an inverter.** Fix: WIN = nor(CK, PH2) from
  the phase generator, high only in the P1-to-P2 gap, gates the SR latch; decision times 1.15 ns
  (ff_cold) to 2.2 ns (ss_cold) for 1 mV, inside every corner's window.
- **The trim array cost 18 % of a cycle for 48 transistors, after 122 in its first drawing.** The
  first drawing decoded each bit with its own phase gates. Fix: one plate node TP switched to VREF,
  VSS or VCM, and per bit a static transmission gate to TP and one lvt nfet to VCM (39 transistors).
  `trim_step` with 20 seeds at tt: DNL -0.41 to +0.50 fF (3 sigma), zero code exactly zero.
- **The extracted OTA simulated 139 transistors against 56 in its schematic.** Magic extracts every
  finger as a device. Fix: `layout/merge.py` merges parallel fingers into one device of the summed
  width, areas and perimeters with nf the count of fingers, which the kit's models read exactly as the
  separate fingers (same current to seven digits, same mismatch spread in 150 samples), and drops
  dummies whose four terminals share one net. The whole modulator ran 1.34x faster a cycle.
- **Without breakpoints the latch stayed undecided in 5 to 7 % of the cycles.** Seen at tt and
  ff_cold over 100 cycles at dC = 0, with v2 up to 78 mV: after LAT rose, OA and OB rose together in
  one 0.6 ns step and then alternated point to point (trapezoidal ringing of the unstable mode), so
  regeneration never started. Fix: the bench's breakpoint sources stay over the decision (2 to 8 ns
  after CLK falls); the `comparator_decided` row counts undecided strobes in the static records.
- **Looser solver settings moved the static means by more than 0.3 fF.** On 2 x 256-bit windows at
  tt, against reltol 1e-3 with breakpoints every 1 ns from 2 to 17 ns: trtol 20 moved a mean by
  -1.1 fF, trtol 40 by -1.6 fF; reltol 2e-3 with breakpoints only from 2 to 9 ns by -1.0 fF, with
  breakpoints every 2 ns by -0.8 fF, with windows 2..7 and 12..16 ns by -1.1 fF, with 2..8 and 10..15 ns
  by 0.35 fF. Each alone passed: reltol 2e-3 (0.06 fF) and breakpoints from 2 to 9 ns (0.21 fF). Kept:
  reltol 2e-3 with breakpoints from 2 to 8 and from 11 to 17 ns, 0.21 fF (doc/cost.md), the windows
  that cover the decision and the closing of the P2 switches at tt.
- **CI's solver settings read the static mean at -0.25 pF about 1.2 fF low.** A throw-away sweep bench
  (`signoff sim` at tt on the working tree after 69e45e1, 2 x 256-bit windows, the three points each
  their own run) read -0.25 pF as -238.83 fF at reltol 5e-4 with breakpoints every 0.25 ns from 0.5 to
  30 ns after both CLK edges, and -238.78 fF at reltol 1e-3 with breakpoints every 0.5 ns from 1 to
  25 ns after both edges: the two finest settings agree within 0.05 fF. Every cheaper setting read
  lower: CI's own (reltol 2e-3, 1 ns from 2 to 8 and 11 to 17 ns after the fall) -240.04 fF; the
  earlier reference of doc/cost.md (reltol 1e-3, 1 ns from 2 to 17 ns) -239.83; reltol 2e-3 with
  chgtol 1e-16 -239.74, with trtol 1 -239.85, with the 0.5 ns breakpoints after both edges -239.51;
  reltol 1.5e-3 with them -239.09; reltol 1e-3 with them after the fall only -239.04, from 1 to 13 ns
  only -239.65, with 1 ns breakpoints from 2 to 21 ns after both edges -239.59; reltol 1e-3 with
  bypass off -239.76. So the 0.21 fF move that doc/cost.md first recorded was measured against a
  reference that was itself 1 fF off. Cause: both the step near the switching edges (up to 25 ns
  after each clock edge, the rise included) and the Newton tolerance count; neither alone is enough.
  The bench that now also breaks after each CLK rise (below) reads -239.98 fF, 1.09 fF low (`make cost`).
  Not fixed: the converged settings cost 2.8x a cycle at tt (790 against 283 core-seconds for the
  same record), which would undo the halved cost that the budget requires. `make cost` now holds CI's
  settings against the converged reference, and the item stays in `signoff/pending`.
- **The model's first integrator ran on ideal clocks, and its offset missed the transistors' by about
  1 fF.** `static` at tt read the model 0.52 % of FS from the transistors (CI run of 69e45e1). The
  model's integ1 runs drove the cell with ideal 2 ns edges and no steering delay; the same cell
  clocked by the chip's phase generator read -0.09 fF of offset against +0.41 fF (`signoff sim` of
  two block decks at tt), while the bench sensor and the real common-mode buffer moved it by 0.1 fF
  or less. Fix: the model records the phase generator's clocks driving integ1 at this corner
  (`model_clocks`, default tolerances) and plays them back, point by point within 1 mV, into its two
  precise integ1 runs (75 core-seconds for the block runs at tt, against 35 on ideal clocks and 370
  with the phase generator inside the precise runs). `static` at tt then read 0.388 % of FS. The
  model's gain stays about 0.4 % under the transistors' (m250: -238.01 fF against -239.95 fF), part of
  which is the solver's bias above.
- **A gmin added for one bench broke another at ff_cold.** The held network of the `ota1`, `ota2` and
  `noise` benches had gained `gmin=1e-11` so that the .noise operating point at ss_cold converged. In
  the CI run of 49852c0, ota1 at ff_cold (and, in `make crossings`, at ff_hot_low and ss_res_low)
  stopped on the bench's own sign check: T(1 Hz) of the P2 differential loop read -56 + j528, while T
  at 9 Hz and above had the right sign and every margin met. In the frozen P2 state the summing nodes'
  only DC path is leakage, and 100 Gohm on every junction turned the loop below about 5 Hz. Fix: the
  larger gmin only in the .noise runs; `signoff sim ... ota1 --corner ff_cold,ss_cold` then read
  81.3 and 88.1 degrees and 75.2 dB or more.
- **The SR latch flipped in the static records, while its window was shut.** CI run of 49852c0: two
  decisions of the ss_cold records changed 17 ns after CLK rose, while WIN was low
  (`comparator_kept`); with breakpoints also from 11 to 17 ns after each rise, the CI run of 0a1fe98
  had none at ss_cold but nine at ff_cold, each 3.3 ns after CLK rose, across one 1.8 ns step as P2
  opened. Reruns of those decks to 64 us (54 cycles at tt, ss_cold and ff_cold, -0.25 and +0.25 pF)
  reproduced the ff_cold flips with that bench and showed none with a fifth source, breakpoints from
  1 to 4 ns after each rise, which cost 0.97x (ff_cold) to 1.14x (tt) the core time of the same
  records beside it; breakpoints from 2 to 8 ns after both edges also removed them, at 1.6 to 1.75x.
  Fix: the fifth source; yet the CI run of fd8d899 still showed one change at ff_cold over the whole
  records (`signoff/pending`). A first try of this fix changed the bench clock's period along with the
  breakpoint sources' (a text substitution on every pulse ending in 1u), so its early figures were
  discarded.
- **The planted integ2 slip made the model bench exit instead of failing its row.** With Cs2 drawn
  1.47 um, the model's low-amplitude SNDRs rose 0.60 dB a dB, the dynamic-range reading refused them,
  and `model_sweep.py` exited 1, so `sndr` had no value and signoff could not count the fault as caught.
  Fix: a dynamic range that can't be read is printed as not measured, and the SNDRs stand.

## decimator
- **A bench error passed as a clean run.** Under Icarus 13 a `case` on a `string` stopped the bench
  with `VVP ERROR`, yet vvp exited 0. Fix: the bench switches on an enum, and `tb/rtl.py` fails on any
  line holding ERROR or FATAL and on a count it cannot read, whatever the exit code.

## model and trim procedure
- **Two packages were shadowed by benches of the same name.** `benches/model.py` and the old
  `benches/trim.py` hid the `model` and `trim` packages wherever `benches/` came first on the path.
  Fix: the benches are `benches/model_sweep.py` and `benches/trim_hold.py`.
- **The ideal loop's window errors are larger than the plan's figures.** 0.2, 0.9 and 3.3 fF were the
  largest of 400 random inputs. On a dense grid of inputs within +-0.8 FS the sinc2 mean errs by up
  to 0.25, 1.18 and 3.90 fF (N = 128, 64, 32); the rms figures (0.05, 0.2, 0.8 fF) hold. The model's
  test checks the dense-grid bounds and the benches' comments quote them.
- **A stuck output passed the trim search.** With every word at zero each code reads 0 fF, so the
  search kept every bit and ended at code 31 with a perfect final reading. Fix: the procedure fits the
  step over all its readings and refuses one outside 5 to 20 fF.

## self-test
- **The late pair's electrodes rang to the end of P1 in the simulation.** The first `stsense` run at
  tt read the charge carried into P2 as 126.0 fC in every cycle with ST low and from 70 to 236 fC with
  ST high. After the force window the late pair's precharge switches closed about 340 ns into P1, far
  from the bench's breakpoints, and the trapezoidal steps of 50 ns that followed left E2 and E3
  alternating by +-25 mV point to point until CLK fell, a numerical artifact on a 3.5 ns RC. With the
  steps held to 5 ns the spread fell to 0.011 fC and ST high against low to -0.021 fC, at 1.29x the
  core time; gear gave -0.018 fC with a spread of 0.65 fC at 1.13x. Fix: the self-test benches
  (`stsense`, `selftest`) run with steps of at most 5 ns.
- **The force window jittered by +-25 ns from cycle to cycle in the chip's benches.** The `phases`
  bench at tt read 297 to 350 ns over ten cycles, against 348 ns on the timer alone. The whole
  modulator's transient took 50 ns steps through the timer's ramp, and the comparator's crossing
  fell where a step ended. With steps of at most 5 ns every cycle read 345.3 +- 0.4 ns. Fix: `phases`,
  `stsense` and `selftest` hold their steps to 5 ns; the model's window run takes 1 ns steps.
- **The timer's comparator took 42 ns at ss_cold in its first cut** (window 370 ns, precharge 122 ns):
  a 1 uA tail and a standard-Vt 0.84/1 second stage, whose gate had to climb to about 0.75 V on the
  pair's small net current after the crossing. Fix: an lvt 0.42/0.5 second stage and a 2.6 uA tail,
  11 to 24 ns over the corners (`benches/sttimer.sp`, schematic).
- **The window's mismatch spread was 9.8 ns sigma at tt with a 4/1 lvt pair** (20 seeds), the
  comparator's offset against a ramp of only 1.3 mV/ns. Taking the mismatch off one device group at a
  time gave about 6 ns from the pair and 3.5 ns from the NMOS mirror. Fix: an 8/1 pair, an lvt 2/2
  mirror and a ramp current of 0.4 of the reference instead of 0.25: 4.3 ns sigma at tt and 7.1 ns at
  ss_cold. A 16/2 pair gave 5.3 ns at ss_cold but a 44 ns delay, so it was not kept.
- **The window read 360 ns at ff_hot_low against 339 ns at tt** with a standard-Vt 1/4 mirror: the
  CB-side pair device ran in triode while VB was low, and its gate capacitance loaded CB alone. Fix:
  the lvt 2/2 mirror; the crossing then falls 331 to 333 ns after P1 starts at all seven corners.
- **At ss_cold the late pair's VREF side did not settle in the precharge window.** With the
  numerical ringing gone, `stsense` at ss_cold read 1.41 fC between ST high and low (0.016 fC or less
  at the other corners). E3's 4/0.15 pfet to VREF, its well at VDD, settled with a tau of about 26 ns
  at -40 C and 1.62 V and left E3 0.9 mV short after 138 ns. Fix: three such devices for E1 and for
  E3, drawn side by side in `integ1`.
- **The planted pair slip cost 20 minutes of CI on its own.** Caught by `selftest_response`, the fault
  reran the 421-cycle transient on the sensor with mechanics after every other run (CI run of a88c01a,
  faults check 1244 s, CI 3823 s). Fix: `stsense` also prints the electrodes' net pull (their squared
  voltages against the mass's, integrated over a cycle), a row of its own (`selftest_pull`, 0.3456 of
  the clock at tt against 0.345 for the force window); the slip reads -0.006 there and reruns 54
  cycles a corner.
- **integ1 alone stopped on a timestep too small at ff_cold** once the electrode pairs' gates were
  driven through resistors of their own (`signoff run signoff/integ1.toml`, CI run of a88c01a), in a
  gear run at reltol 1e-6; the same cell with the pair gates tied to P1's nodes ran. The bench ties them
  to P1 and P1B, which is what the chip does with ST low.
