Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults below, each with a failing case. The plan was fixed and no limit of
the specification was eased. A second reading of the plan added cases S1 and
S2, and the first transistor circuit added cases C1 to C4, which changed the
plan in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With Cm2 + Co2 = 3 pF, gm2 = 0.1 mS and Rm2 = 30 kohm the closed-loop
       pole pairs sit at 6 to 44 MHz with damping 0.17 to 0.29, and the probe
       at the sense node measured another loop.
     - serious
     - Loop probe in the tap to fb tie. Every closed-loop pair damped at 0.5
       or more in the model, and output peaking of 1.3 or less on the
       transistors. Rm2 is small (about 1 kohm).
     - loop bench (``phase_margin_deg``, ``output_peaking``) at 0, 0.1 and
       5 mA, every corner; compensation bench (``damping_min``)
   * - R2
     - The stored text of equation 1 has an s² numerator term in ohm⁴ and
       repeats Co2 in coefficient a.
     - minor
     - The script derives equation 1 exactly and solves the nodal matrix
       beside it.
     - tests/compensation.test (paper values, both forms within 0.1 dB and
       0.5 degrees)
   * - R3
     - At 0 mA with 18 uA in the pass device the inner resonance falls inside
       the crossover and the margin is near zero.
     - serious
     - 20 uA divider and a feed-forward stage of 32 uA (C1), so the pass
       device carries about 52 uA at no load. The model reports 0, 0.1 and
       5 mA.
     - ``phase_margin_no_load``; compensation bench at 0 mA; quiescent bench
   * - R4
     - en low with pass on stored closes v2 to vin and v2 to vss together.
     - serious
     - Mode logic on vin gives power down priority over every test mode; the
       register stores a code decoded into one-hot flip-flops.
     - full-chip check ``en_low_current_ua``
   * - R5
     - With dvdd absent both latch nodes of a level shifter rise together and
       any mode can read active.
     - serious
     - Each shifter is skewed by a weak long-channel pull-down on its active
       output.
     - full-chip checks ``ramp_fast_vout_v`` and ``ramp_slow_vout_v``
   * - R6
     - Closing the atest gate onto a discharged 10 pF pin takes 8 pC from v1
       and lifts vout to about 1.7 V.
     - serious
     - 200 kohm rppd in series with the transmission gate.
     - full-chip checks ``atest_vout_max_v`` and ``atest_pin_error_mv``
   * - R7
     - 4 uA over 3 pF slews v2 at 1.33 V/us, below the 2.3 V/us the start of
       the load ramp needs at slow_hot.
     - minor
     - 8 uA gain-stage load.
     - ``undershoot`` at every corner
   * - R8
     - A constant beta of one half ignores the feedback-node pole and
       overstates the margin by 8 to 11 degrees.
     - minor
     - beta(s) with the measured fb capacitance in the model.
     - compensation bench (``pm_difference_deg``)
   * - R9
     - 0.25 mS per input device is above the weak-inversion ceiling at 85 C.
     - minor
     - Target restated as 0.19 mS. The hv PMOS pair reaches 0.18 mS at
       10 uA at tt (compensation bench), and the noise row holds with that
       (23.9 uVrms at slow_hot).
     - ``output_noise`` at slow_hot
   * - R10
     - Pass on puts vin on the 1.2 V front end.
     - serious
     - Pass on is a production-test mode entered with vin lowered to 1.3 V.
     - full-chip check ``pass_on_error_pct``
   * - S1
     - No run pairs dvdd 1.08 V with vin 3.6 V, where the shifter inputs fight
       the strongest latch PMOS, so a shifter can pass every corner and still
       ignore en at 3.6 V.
     - serious
     - Shifters sized for the pairing, and the full-chip sequence run there.
     - project row ``full_chip_low_dvdd_high_vin`` (slow_cold, vin 3.6 V)
   * - S2
     - A start-up that sticks at a wrong level settles at once to that level,
       so the settling figures pass.
     - serious
     - The settling measurement refuses an output that does not end within
       2% of 1.2 V and flat within a quarter of the 1% band over the last
       10 us.
     - ``settling`` and ``power_up`` rows; tests/measure.test (settling-3,
       settling-4)
   * - C1
     - The first compensation (Cm1 18 pF, Cm2 1.35 pF) gave -11 degrees at
       0 mA at tt, and in a sweep at tt every Cm2 under 5 pF left the output
       peaking above 1.3 at some load.
     - serious
     - Cm1 34 pF, Cm2 9.6 pF, Rm1 0.84 kohm, Rm2 1.1 kohm and a wider
       feed-forward device. The crossover is 0.3 to 0.6 MHz rather than the
       planned 1 to 2 MHz, and the undershoot and supply rejection rows still
       hold.
     - loop and compensation benches; ``undershoot``; ``psrr_100k``
   * - C2
     - At enable the first stage saturates while vout rises, and vout
       overshoots to 1.37 V at tt and 1.48 V at slow_cold.
     - serious
     - Soft start: a decaying current into tap holds the loop's view of vout
       high after enable and releases it over a few microseconds.
     - full-chip check ``mode_change_vout_max_v``; ``settling``
   * - C3
     - A 1 us vin ramp with dvdd at 0 V lifts vout to 0.19 V, because v2 lags
       vin behind Cm2 and the pass device conducts.
     - serious
     - Output discharge switch, on while off is asserted.
     - full-chip check ``ramp_fast_vout_v``
   * - C4
     - A feed-forward stage of 19 uA left the no-load output peaking at 1.52
       at fast_hot.
     - minor
     - 32 uA feed-forward stage. The quiescent current at tt is then about
       96 uA of the 100 uA allowed.
     - ``output_peaking`` at 0 mA; ``quiescent_current``
   * - C5
     - A 1 us vin ramp with en already high overshoots vout to 1.43 V at
       slow_cold, and the power-up row, which judges settling only, passes.
     - serious
     - The soft start's timing capacitor is tied to vin, so a fast vin ramp
       starts it as enable does.
     - project row ``power_up_overshoot``
