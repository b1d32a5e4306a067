Design review
=============

The plan was read twice before and after the first circuit, by reviewers who had only the
requirements and the plan, and once more against the specification (cases S1 to S3). Every case
below was checked against the plan, the kit's models or a short simulation before the plan changed.
No limit was eased. Severity is *high* where a binding row would fail, *medium* where a figure would
be wrong or a check would pass a broken circuit, and *low* where only cost or margin suffers.

The "test or run" column names the bench or test that keeps the case closed. Figures are in the
README's table of results, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Full scale twice the specification's: 0.5 pF a side precharged from VREF and VSS balances the
       loop at dC = 1.0 pF, so every fF figure reads half its size (gain 0.5).
     - high
     - dC = C1 - C2 - C3 + C4 kept; feedback pair 0.25 pF a side; one 10 fF trim unit on one node is
       one step.
     - ``gain`` row at every corner (``static``)
   * - R2
     - The autozero error on Ch reaches the input times C_SA/Ch: with Ch = 2 pF at ss_hot the noise is
       ~105 aF against 100 aF.
     - high
     - Ch = 8 pF a side (at least the ~8 pF on SA).
     - ``noise`` row at every corner, each contribution printed (estimate)
   * - R3
     - v1 and v2 left the OTA window (0.273 V a side at 0.4 pF with Cint2 = 2 pF).
     - high
     - Cint1 = 10 pF, Cint2 = Cs2 = 4 pF, Cfb2 = 0.1 pF: 0.03 V a unit.
     - ``swing_v1`` and ``swing_v2`` rows; ``static`` and ``sine`` print the peaks
   * - R4
     - AC and .noise benches had no operating point: nodes that touch only capacitors make .op
       singular or land at a rail.
     - high
     - Operating point from a settled clocked transient, capacitor-only nodes held there by
       bench-only elements far below 1 Hz.
     - ``ota1``, ``ota2``, ``noise`` at every corner, no transient-op fallback in their logs
   * - R5
     - Mid-rail switches go dead at ss, 1.62 V, -40 C: an NMOS at 0.8 V sees ~0.8 V of raised
       threshold, the PMOS ~0.9 V.
     - high
     - lvt transmission gates on every 0.6 V node and OTA output.
     - ``switches`` bench at the crossings (``make crossings``, doc/crossings.md); ``linearity`` at
       ss_cold
   * - R6
     - The successive-approximation search truncates: 17.77 steps end at 17 and leave 9.3 fF on the
       cap-high die.
     - high
     - A final reading of the neighbour one step larger in magnitude, keeping the smaller.
     - ``trim_convergence`` row (``trim_search``); tests/test_trim.py (215 fF on 12.1 fF steps
       ends at 18)
   * - R7
     - A stuck or saturated reading passes: with RSTN low every word reads -125^3 and the search
       returns code -31.
     - medium
     - Garbled, railed or out-of-range readings fail; the final reading must lie within one step of
       zero; the step fitted over all readings must lie within 5 to 20 fF, so a stuck output fails.
     - tests/test_trim.py, one case for every kind of garbled reading
   * - R8
     - Input at and beyond full scale overloads the loop (0.5 pF is 1.13 FS on the cap-low die).
     - medium
     - Stable input stated (about +-0.4 pF); recovery measured, a detector only if the loop does not
       recover alone.
     - ``overload_recovery`` row at ff_cold
   * - R9
     - No room for the spread of a 20-sample 3 sigma in the offset budget.
     - medium
     - Systematic <= 5 fF, mismatch 3 sigma <= 10 fF, >= 2 fF kept for the layout.
     - ``offset_untrimmed`` row, 20 fixed seeds at tt
   * - R10
     - CI time would not fit: ~22,600 cycles at ~1 s a simulated microsecond.
     - medium
     - Records sized to their figures; information-only runs are make targets.
     - cycles, runs and core time of every bench printed by ``.ci/run`` (``benches/coretime.py``)
   * - R11
     - Record sizes alone do not bring CI within its budget (~10,000 cycles at 2 s), and core time moves
       3x between machines.
     - medium
     - The budget is counted in cycles (at most 9,000, runs at once no more than cores, the longest
       chain started first and at most 1,200 cycles, ff_cold within 1.5x of tt a cycle); a leaner
       phase generator with 0.25 um logic nfets, a leaner trim array, merged fingers in the drawn
       OTA and reltol 2e-3 halve the cost a cycle at tt and cut it 7x at ff_cold.
     - ``.ci/run`` fails when ``benches/coretime.py`` finds the budget missed; ``make cost`` records
       the cost a cycle against the base circuit and the solver settings' effect on the static means
       against a converged reference (doc/cost.md). Open: CI's settings read -0.25 pF about 1.2 fF
       low, over the 0.3 fF gate, and the converged settings cost 2.8x a cycle
       (``signoff/pending``, doc/failures.md)
   * - R12
     - Sine segments that each start from reset hold no valid filtered sample.
     - medium
     - One record, started first: 100 bits of settling and filter fill, then 1090 fitted bits; only
       words wholly after the lead-in are fitted; idd over the same span.
     - ``sine`` prints its fit; tests/test_sine.py
   * - R13
     - The capacitor arrays cannot be drawn: the kit's MIM generator clamps a side to 30 um, so
       2 pF units shrink to 1.82 pF.
     - high
     - 1 pF units (Cint1 10, Ch 8 a side), Cfb1 2 x 7.63 um units a side ABBA with dummies (sized
       with the drawn cell's wiring across them, so that Cfb1/Cint1 is 0.025 at tt); the layout
       script stops on a clamp.
     - DRC and LVS of ``integ1`` and its ``integ1_ratio`` row (``signoff/integ1.toml``); ``gain``
       at ff_cold (cap low)
   * - R14
     - An identical-bits detector at 16 bits trips inside the range (mean runs of ~22 ones at
       0.4 pF on the cap-low die).
     - medium
     - No detector while the loop recovers alone within 200 cycles; any threshold >= 2x the longest
       in-range run.
     - ``overload_recovery`` row
   * - R15
     - The recovery count measured the filter: a 2 x 64 window prints 116 cycles for an instant
       recovery.
     - medium
     - The loop's recovery (last cycle v1 or v2 beyond 0.13 V a side) is judged, and the window's
       fill is not counted.
     - ``static`` at ff_cold runs the overload record and prints ``loop_recovery_cycles`` (the
       window's fill was printed apart until the
       record was cut to 140 bits after the return)
   * - R16
     - A force window timed by an RC delay can't meet its own rows: the RC delays spread 1.75x over
       the corners, so a 350 ns window at tt is 471 ns at ss_hot (19 ns of precharge left) and
       256 ns at ff_cold.
     - high
     - The window is a fixed fraction of the clock. One current charges a capacitor through P2 and
       a matched capacitor from the start of P1, and the window ends where the second reaches the
       first's held voltage at a ratio of 2/3 (``sttimer``). The timer is off while ST is low.
     - ``selftest_window_short``, ``selftest_window_long`` and ``selftest_precharge`` rows
       (``phases``, every corner); ``make crossings``
   * - R17
     - Pulling both electrodes of one side to VREF kicks 2.4 pC into the mass node, which the vcm
       buffer can't absorb within P1: the force reads ~10 % low and a trimmed die's mean moves
       6 to 11 fF.
     - high
     - The pulled pair keeps its own P1 rails (E1 to VREF and E4 to VSS, or E2 to VSS and E3 to
       VREF), so its charges cancel. The other pair floats at the mass's potential and is precharged
       late. No switch is added.
     - ``selftest_sensing`` row (``stsense``, every corner, trim code 21)
   * - R18
     - A 2 fF mean shift can't be read from bitstream windows (two 2 x 64 windows carry up to
       1.8 fF between them), and at code 0 the trim coupling of R17 vanishes.
     - medium
     - The sensing check reads the charge carried into P2 directly from the electrodes' and the
       mass's voltages at the end of P1, on the rigid sensor at +0.21 pF and a nonzero code.
     - ``selftest_sensing`` row
   * - R19
     - The self-test runs stood outside the simulation budget (580 cycles of a behavioural sensor).
     - medium
     - R+ and R- only, each a 2 x 64 window after 80 cycles (431 cycles at tt), and the sensing
       check in 54 cycles a corner.
     - cycle count printed by ``benches/coretime.py`` in CI
   * - R20
     - Two stated figures were wrong: the electrostatic softening raises the response, and a
       cap-low die with a sensor factor of 1.15 overloads beyond +-0.30 nominal pF.
     - low
     - The model solves the plates' own equation, which holds the electrostatic stiffness (about
       0.23 N/m with ST on), and prints the response at every corner. The trimmed range is stated
       with the sensitivity trim.
     - ``selftest_model_response`` (every corner) and ``selftest_model_agreement`` (tt); the
       trimmed range by ``sens_trim`` (``range_pf``) and the ``sensitivity_range`` row (every corner)
   * - N1
     - The noise estimate took each electrode pin's voltage times 3.5 pF and read 102.7 aF at ff,
       125 C.
     - medium
     - The sampled charges are read through the pins and Cfb1's units, differentially.
     - ``noise_fast_hot`` row; tests/test_noise.py
   * - S1
     - A start-up bench that times each current against its own final value passes a dead bias; a
       10 us ramp kicks a start-up circuit that a 2 ms ramp does not.
     - high
     - Currents judged against the live operating point; a 2 ms ramp beside the 10 us one.
     - ``startup_slow_ramp``, ``startup_live_match``; planted fault ``startup_gate_on_nb``
   * - S2
     - The trim's last comparison looked at the neighbour towards zero, always the worse one, and
       could leave a whole step (12.1 fF).
     - high
     - Compare with the neighbour one step larger in magnitude; test imbalances just below a whole
       number of steps.
     - tests/test_trim.py (steps of 8.2, 10 and 12.1 fF, both signs, 0.2 step either side of a whole
       number); ``trim_convergence`` row
   * - S3
     - At 0.4 pF the loop settles into a 20-cycle orbit with v2 at 9.1 units, 0.273 V a side with
       the first capacitors.
     - high
     - Capacitors as R3 (0.137 V a side at 0.4 pF).
     - ``swing_v2`` row; the model clips v1 and v2 at OTA1's and OTA2's swing from their block
       runs (``model`` bench)

The third reading also checked the sensitivity trim's numbers and found them sound. Each stays covered
by a test or a row:

- The gain code's step (0.098 %) and range (-50 % to +49.9 %), and rounding to the nearest code, which
  leaves at most 0.05 %, so 0.2 % after trim is reachable: ``sensitivity_trim`` (model, every corner,
  sensor factors 0.85, 1 and 1.15) and tests/test_sensitivity.py.
- G = 25 at nominal gain and sensitivity: tests/test_sensitivity.py.
- The 22-bit limit lies beyond the trimmed range, and a word beyond it saturates rather than wraps:
  ``decimator_gain`` (the gain stage's bench, both limits) and ``sensitivity_range``.
