Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults below, each with a failing case. The plan was fixed and no limit of
the specification was eased. A second reading of the plan added cases S1 and
S2, and the first transistor circuit added cases C1 to C5, which changed the
plan in the same way. The first circuit was then reviewed by reading its
netlists and by runs outside the corners (F1 to M3), and the plan for the
drawn core and the model was reviewed before the layout (L1 to L4), and
the model's planted fault added case L5.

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
   * - F1
     - Regulating at 0 or 5 mA, vin steps 2.0 to 3.6 V. The soft start's
       timing capacitor on vin fires it again, and vout falls to 0.57 V with
       a 1 us rise and to 0.92 V with a 5 us rise at tt.
     - serious
     - An arming latch in the soft start. It powers up armed (two small MIM
       capacitors skew it), is re-armed in power down, and is disarmed once
       vout is up and the ramp has decayed. While disarmed, MKICK leaves the
       timing capacitor's vin side open. The enable path is unchanged and the
       latch draws no current in either state. With 5 us edges vout now stays
       within 1.149 to 1.253 V at every corner.
     - project rows ``line_step_low`` and ``line_step_high`` (0 and 5 mA,
       every corner); fault ``soft_start_cap_to_vin``; ``power_up`` and
       ``power_up_overshoot`` still met
   * - F2
     - Regulating at 5 mA, vin falls 3.6 to 2.0 V in 1 us. v2 follows vin
       through the pass gate, Cm2 draws about 15 mA from vout, and vout dips
       to 0.36 V at tt and 0.15 V at slow_cold, then overshoots to 1.44 V.
     - moderate
     - No fix. The specification sets no line-transient edge, and with 5 us
       edges the output holds the line-step rows. A faster v2 driver would
       cost quiescent current that the 4 uA margin does not have. The 1 us
       figures go into the datasheet's line-transient entry.
     - one recorded run at tt and slow_cold (``doc/failures.md``, line step
       with 1 us edges)
   * - F3
     - At 5 mA, vin held at 1.3 V and raised to 3.6 V in 10 us: the wound-up
       loop lets vout reach 1.54 V at tt and 1.63 V at slow_cold.
     - moderate
     - No fix. vin under 2.0 V is outside the specification, and production
       test raises vin from 1.3 V with en low, as the full-chip sequence
       does. The datasheet states the sequence.
     - one recorded run at tt and slow_cold (``doc/failures.md``, dropout
       recovery)
   * - M1
     - With en held low the quiescent bench printed 0.0007 uA, and a dead
       regulator would equally pass the noise and supply-rejection rows.
     - moderate
     - The noise, supply-rejection and quiescent benches print vout and
       refuse a figure unless it lies within 2% of 1.2 V. Every bench refuses
       a run whose log shows ngspice's transient fallback for the operating
       point.
     - tests/post.test (noise-2, noise-3, quiescent-2, quiescent-3,
       fallback-1 to fallback-4); tests/measure.test
       (refuse_transient_op-1); tests/compensation_bench.test (ngspice-1)
   * - M2
     - ``dc_gain_db`` was the loop gain at 10 Hz, where the gain still falls.
     - minor
     - Renamed ``loop_gain_10hz_db``.
     - tests/post.test (loop-1)
   * - M3
     - The loop measurement stopped at the first unity crossing.
     - minor
     - Every crossing is found. The unity-gain frequency is the last and the
       phase margin the worst over all of them.
     - tests/measure.test (margins-5 to margins-8, three crossings with the
       worst margin first and last)
   * - L1
     - Once kholdo_core is simulated from its layout, a fault patched into
       its hand-written SPICE is no longer simulated, so the Rm2-Cm2 slip
       would pass unseen.
     - serious
     - The slip is now the layout fault (Cm2 wired to v1 in the layout
       script). The circuit fault sits in a leaf that stays schematic: the
       soft start's timing capacitor tied straight to vin.
     - fault ``cm2_to_v1_layout`` (lvs, drawn-core configuration); fault
       ``soft_start_cap_to_vin`` (``line_step_low``)
   * - L2
     - With the core drawn, the compensation bench would lose the four leaf
       subcircuits that it simulates alone.
     - serious
     - The four leaves stay listed beside the drawn core. The compensation
       bench simulates them alone, so its figures are the schematic's. The
       model takes the same blocks from the extracted core with its ports
       held, so a slip in the layout moves the model.
     - ``compensation_phase_agreement``, ``compensation_ugf_agreement``,
       ``compensation_damping``
   * - L3
     - The schematic put the MIM top plate on vout, and the kit's Magic
       procedure clamps a cap_cmim to 30 um a side, so LVS would fail.
     - serious
     - The top plates (n1, n2) come first and the bottom plates sit on vout.
       Cm1 and Cm2 are 25 and 7 units of 30 um. The rows were run again at
       every corner.
     - ``lvs`` and ``undershoot_extracted_core`` (drawn-core configuration);
       every row of the models configuration on the extracted core
   * - L4
     - A square-law pass device in the model misses either gm at the start
       of the load step or the gate swing by a third.
     - serious
     - The model uses I = Is ln²(1 + exp((Vsg - Vt)/(2 n UT))) fitted to a
       DC sweep of the pass device from 0.05 to 6 mA, with Cgs and Cgd read
       from the gate's own current at both ends of the step. The model's
       undershoot lies 6.4 to 8.4% under the transistors' over the corners.
     - ``model_agreement`` (7.2% at tt); tests/model.test (gm at 0.15, 1 and
       5 mA)
   * - L5
     - The example of a model-moving circuit fault, the pass device drawn
       with 20 fingers instead of 40, moves the model (gm at 5 mA from 21.3
       to 15.4 mS) but no row, so a fault check could not catch it.
     - moderate
     - The planted fault is the bias resistor drawn twice as long. The model
       bench prints its own undershoot and phase margin, held to the
       specification's limits as project rows at every corner, since records
       too long for CI use the model. The model's undershoot then reaches
       285 mV at slow_hot.
     - fault ``bias_resistor_doubled`` (``model_undershoot``)
