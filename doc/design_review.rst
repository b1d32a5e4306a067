Design review: cases from a second reading of the plan
======================================================

Three cases found by reading the plan and the specification. Each was checked by the shortest
simulation that shows it; the outcome and where the project keeps it stand under each.

1. A start-up bench that passes a dead bias
-------------------------------------------
Held for the plan. A bench that times each bias current against its *own* final value passes a
beta multiplier that stays at zero current: the final value is then leakage, reached at once. A fast
(10 us) supply ramp also kicks a weak start-up circuit through its gate capacitances, which a supply
rising over milliseconds does not.

In the project: ``benches/startup.sp`` starts from discharged nodes, judges every output current
against the *live* operating point of the same corner (an ``op`` from the live state), and runs a
2 ms supply ramp beside the 10 us one. ``start_us`` and ``start_slow_us`` are printed as far beyond the
limit when a current never reaches the live value; ``final_err_pct`` compares final and live currents.
The project's own rows ``startup_slow_ramp`` and ``startup_live_match`` keep the case.

2. The trim's last comparison looked at the wrong neighbour
-----------------------------------------------------------
Held for the plan. A successive-approximation search keeps a bit while the reading keeps its sign, so
it ends at or below the ideal magnitude; the neighbour towards zero is then always the worse one, and
the result can be a whole step off (up to 12.1 fF at the high MIM corner). The rule for the procedure:
compare the final code with the neighbour one step *larger* in magnitude (limited to 31) and keep the
smaller absolute reading; test imbalances just below a whole number of steps. The trim procedure is
not built yet; the case stands in ``signoff/pending`` until it is.

3. The second integrator left its window inside the stated input range
----------------------------------------------------------------------
Held for the plan. The loop equations at x = 0.8 of full scale (0.4 pF), from v1 = -1.0 and
v2 = -1.9 units, settle into a 20-cycle orbit with v2 peaking at 9.1 units: with Cint1 = 5 pF and
Cint2 = 2 pF (0.06 V a unit) that is 0.273 V a side, beyond OTA2's window. Fixed: Cint1 = 10 pF,
Cint2 = 4 pF and Cs2 = 4 pF (Cfb2 stays 0.1 pF), which halves both swings (0.03 V a unit, 0.137 V a
side at x = 0.8) and keeps b2 = a1 a2 and the ratio of 2.5. The static and sine benches print peak v1
and v2 a side on transistors. The model's output limits belong to the model, which is not built yet;
that part of the case stands in ``signoff/pending``.
