Design review table
===================

Every finding of the reviews of kragen-pump, in one table: the plan's review (kragen-pump: design
review of the plan, R1 to R9), the second review of the plan (P1, power-down from regulation), and
the review of the as-built first cut (B1 to B4, and the offset bench's stand-in). For each: the
case that fails, its severity, the fix or the reason for none, and the run that covers it, with
its figures at tt / slow_cold / fast_hot.

Runs. "CI" is ``signoff run signoff/kragen_pump.toml`` (and ``signoff/kp_core.toml``) on
commit @COMMIT@, as CI runs it: the drawn core is **extracted** (Magic, capacitance only) inside
the whole circuit; the other blocks are **schematic** with estimated wire loads. ``ea_ac``,
``pair_offset`` and ``div_ratio`` simulate blocks of the core from their schematic (``ea_ac``
with the extracted wiring of the op-amp's nodes added). "Review runs" are ``make review-runs``
(runs/review.sh, outside CI) on the same circuit, extracted core, recorded below; "crossings" are
``make crossings``, recorded in the crossings record (doc/crossings.md).

Severity: **high**, a row of the specification fails or can fail unseen; **medium**, a row's
margin or its evidence is at risk; **low**, a figure is measured away from the condition it names.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 40

   * - #
     - failing case
     - severity
     - fix, or why none
     - run that covers it, and its figures
@ROWS@

Choices made against the reviews' words
---------------------------------------

- R2 asks for the REF step's settling "within 1%"; 1% of VOUT (33 mV) is the whole 9 mV step's
  effect on VOUT (9 mV · 11/3), so the project's row ``ref_step_settle`` settles the
  cycle-averaged VOUT to within 10% of the step (3.3 mV, 0.1% of VOUT) in at most 10 µs.
- R3's preset holds C_f not at its regulating value but at 0.9 V − npre, 125–170 mV on the
  pass-off side of it: npre, a replica of the pass device at about a third of its current
  density, tracks the regulating gate over process and temperature.
- B2: the datasheet requires PD high through the supply ramp rather than adding a power-on reset.
  The macro's user drives PD from the radio's power controller, which holds its outputs through
  the supply ramp anyway; a power-on reset on VDD alone would add a standing current (against the
  1 µA power-down row), a trip level to hold over corners, and its own start-up to show. With PD
  high through the ramp the macro starts as from any power-down (``ramp_pd``).
- B4: no circuit change. A bleed on VOUT until SSDONE would hand the loop a 50 µA load step at
  SSDONE, and the loop's own load-step response at 5 µA is of the same size as the overshoot it
  removes; a preset for the lightest load would slow every wake-up at 50 µA. The datasheet states
  the load range that its wake-up figures hold for.
