Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and reported
the faults below, each with a failing case. The plan was fixed and no limit of
the specification was eased. A second reading of the plan added cases N1 and
N2, and the first transistor circuit added cases C1 to C5, which changed the
plan in the same way. The first circuit was then reviewed by reading its
netlists and by runs outside the corners (F1 to M3), and the plan for the
drawn core and the model was reviewed before the layout (L1 to L4), and
the model's planted fault added case L5. The signed-off regulator was then
driven through supply edges, mode changes and faults (P1 to P11), and the
plan's new parts were read once more (Q1 to Q5). The protected regulator was
reviewed in the same way (S1 to S12) and its revised plan read once more (T1 to
T8). Power-up ramps faster than the datasheet named added U1. A row whose
repair comes with later work names its entry in ``signoff/pending``.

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
   * - N1
     - No run pairs dvdd 1.08 V with vin 3.6 V, where the shifter inputs fight
       the strongest latch PMOS, so a shifter can pass every corner and still
       ignore en at 3.6 V.
     - serious
     - Shifters sized for the pairing, and the full-chip sequence run there.
     - project row ``full_chip_low_dvdd_high_vin`` (slow_cold, vin 3.6 V)
   * - N2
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
     - Output discharge switch, on while off is asserted. It does not cover
       a cold 1 us ramp, with vin from 0 V and v2 discharged, in which vout
       still rises above 0.1 V for a few hundred nanoseconds.
     - full-chip check ``ramp_fast_vout_v``, after 10 us at 0 V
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
     - Regulating at 5 mA, vin falls 3.6 to 2.0 V in 1 us. vout dips to
       0.36 V at tt and 0.15 V at slow_cold, then overshoots to 1.44 V.
     - moderate
     - The cause first given here (15 mA through Cm2) was wrong by a factor
       of 1000: 9.6 pF at 1.6 V/us is 15 uA. v2 cannot follow a falling vin,
       because the gain stage sinks about 8 uA into about 15 pF on v2, so the
       pass device turns off and the feed-forward, divider and load
       discharge the 100 pF. The wound-up loop then overshoots. The repair,
       v2 tracking vin for 2 us edges, is P2.
     - line-step rows with 5 us and 2 us edges (``line_step_low``,
       ``line_step_high``), 1 us as stretch rows (see P2)
   * - F3
     - At 5 mA, vin held at 1.3 V and raised to 3.6 V in 10 us: the wound-up
       loop lets vout reach 1.54 V at tt and 1.63 V at slow_cold.
     - moderate
     - The earlier reason (vin under 2.0 V is outside the specification)
       does not hold, since every power-up passes through that range. Below
       about 1.45 V the input stage has no headroom and the loop winds up.
       The under-voltage lockout (P1) now holds v1 at vss and v2 at vin with
       the bias on below 1.91 V, and re-arms the soft start, so every return
       of vin is the enable start.
     - ``brown_out_overshoot`` and ``brown_out_settling`` (dips to 1.8, 1.5
       and 1.0 V, every corner); ``power_up_overshoot`` at a 100 us ramp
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
       from the gate's own current at both ends of the step.
     - ``model_agreement`` (tt); tests/model.test (gm at 0.15, 1 and 5 mA)
   * - L5
     - A pass device drawn with 20 fingers instead of 40 moves the model (gm
       at 5 mA from 21.3 to 15.4 mS) but no row.
     - minor
     - It is no failure. The transistors meet every row with it (134.7 mV of
       undershoot at slow_hot), so no check should catch it, and it is not a
       planted fault. The circuit fault that moves the model is the divider
       drawn with the lockout's resistor unit (see S3). The bias resistor
       drawn twice as long also takes the current limit, whose level follows
       the bias, down to 3.7 to 6.3 mA. The regulator then falls short of
       5 mA at every corner and the model bench stops, so that fault is
       caught on the transistors' undershoot.
     - faults ``divider_lockout_units`` (``model_phase_margin``) and
       ``bias_resistor_doubled`` (``undershoot``)
   * - P1
     - en high, vin dipping to 1.2 V for 20 us with 1 us edges brings vout
       back up to 1.91 V at tt and 1.77 V at slow_cold. The soft start is
       re-armed only by power down, and the loop winds up in dropout.
     - serious
     - Under-voltage lockout ``kholdo_uvlo``: an rhigh divider into an
       NMOS-input comparator against vref, rising at 1.88 to 1.93 V with
       54 to 72 mV of hysteresis over the corners and mismatch. Below it the switches take their
       power-down state with the bias on and the soft start is re-armed. A
       capacitor across the divider's upper legs lets it act within 0.3 us
       of a 2 us fall, before the wound-up loop overshoots.
     - ``brown_out_overshoot``, ``brown_out_settling``; ``lockout_rising``,
       ``lockout_hysteresis``; ``power_up_overshoot`` at 100 us
   * - P2
     - Regulating, vin 3.6 to 2.0 V and back with 2 us edges swings vout from
       0.65 to 1.56 V at slow_cold.
     - serious
     - Slew boost ``kholdo_slew_boost`` outside the core. An 11 pF capacitor
       from vin drives the source of a common-gate NMOS on v2, whose gate
       sits on a replica diode stack, so it rests at about 40 nA and sinks
       the capacitor's current as soon as vin falls. A diode clamps the
       coupled node while vin rises. The loop and the current limit are
       unchanged.
     - ``line_step_low`` and ``line_step_high`` with 5 us and 2 us edges;
       stretch rows ``line_step_low_1us`` and ``line_step_high_1us``
   * - P3
     - Pass on written at vin 3.6 V puts 3.60 V on vout within 50 ns.
     - serious
     - The mode logic admits pass on only while the lockout's second
       detector reads vin under the pass level. Above it a stored pass on
       leaves the regulator locked out or regulating.
     - full-chip checks ``pass_high_vin_error_pct``,
       ``pass_on_error_pct``, ``pass_swing_vout_max_v``; ``lockout_pass_level_low``,
       ``lockout_pass_level_high``
   * - P4
     - A 1 ohm short at vin 3.6 V draws 154.6 mA, and vout jumps to 3.16 V
       when it opens (short_circuit bench at tt without a limit).
     - moderate
     - Current limit ``kholdo_current_limit``: a 1:80 sense finger in the
       pass device, its current against a pbias copy, the excess lifting v2.
       On release Cm1 and Cm2 carry vout's jump onto v1 and v2.
     - ``short_circuit_limit_low``, ``short_circuit_limit_high``,
       ``short_circuit_release_overshoot``,
       ``short_circuit_release_settling``
   * - P5
     - The quiescent current is 96.0 uA at tt against 100 uA, with the
       lockout and the current limit still to come.
     - moderate
     - The divider at 2 x 36 kohm, the bias start-up pull-up cut off once
       the bias runs, and a 1:3 gain-stage mirror (see Q4 and T8).
     - ``quiescent_current``, ``quiescent_current_90ua`` (tt),
       ``quiescent_current_80ua`` (stretch), ``output_noise_25uvrms``
       (slow_hot and three more corners); the quiescent bench's current by
       block
   * - P6
     - The datasheet's simulated column was a constant, so it would say
       extracted even if extraction dropped out.
     - serious
     - ``doc/characteristics.tcl`` reads each run folder's netlist and names
       the extracted cells. A run folder without a netlist, or runs of one
       bench that disagree, fail the table.
     - tests/characteristics.test (characteristics-4.1 to 4.10)
   * - P7
     - A register with the mode code left out of reset gives 0 unknown
       outputs in the reset test.
     - moderate
     - The reset test pulses sle once after reset with the frame cleared,
       then checks every output.
     - fault ``mode_code_not_reset`` (``logic_reset``)
   * - P8
     - The model has no noise, and its 1 kHz supply rejection is 3.9 dB off.
     - moderate
     - Open. The model's noise and supply views come with the macro.
     - pending entry ``model_views``
   * - P9
     - The v2 wire from Rm2 runs across the input pair in the drawn core.
     - moderate
     - v2 and the Rm2 ring's vss drop to the channel west of the NMOS band,
       a P+ ring on vss surrounds the pair's well, and the vss line runs
       between fb and v1. In the extraction (capacitance only) v2 to the
       pair's drains fell from 2.29 fF (d1) and 0.54 fF (v1) to 0.20 fF
       each, and fb to v1 from 7.57 to 0.90 fF.
     - ``lvs``, ``drc``, ``undershoot_extracted_core`` (drawn-core
       configuration); every row of the models configuration on the
       extracted core
   * - P10
     - The datasheet lacks absolute maximum ratings, dropout, line and load
       regulation and what else a user looks up first.
     - moderate
     - Open. The datasheet for the integrator comes with the macro.
     - pending entry ``datasheet_for_users``
   * - P11
     - Three rows of this table gave wrong or weak reasons (F2, F3, L5).
     - moderate
     - Rewritten above with their causes and covering rows.
     - this table
   * - Q1
     - Holding the soft start cannot hold vout low where the lockout acts,
       since the input stage has no headroom below about 1.45 V.
     - serious
     - The lockout puts v1 to vss and v2 to vin, not only the soft start.
     - ``brown_out_overshoot`` at the 1.0 V dip; ``power_up_overshoot`` at
       100 us
   * - Q2
     - A comparator against vref has no headroom at the vin levels where it
       must read low.
     - serious
     - Each detector's output node is driven by its own comparator, and a
       leaker sets the output's safe state when the comparator has no
       current: vin low for the lockout, above the pass level for the pass
       level (S1, T6). The divider opens at its foot in power down, where the
       taps then sit at vin.
     - ``lockout_held_levels`` (0.6, 1.0 and 1.3 V from ramps and falls,
       every corner)
   * - Q3
     - Admitting pass on at the lockout threshold would put up to 1.9 V on
       the load.
     - serious
     - Pass on is admitted only under the pass level, and between the pass
       level and the lockout threshold the regulator stays locked out.
     - full-chip check ``pass_swing_vout_max_v`` (under 1.5 V while vin
       falls to 1.3 V and rises back with pass on stored)
   * - Q4
     - The 90 uA target does not close with the cuts named.
     - serious
     - Divider at 2 x 36 kohm (-3.4 uA), start-up pull-up cut off once the
       bias runs (-0.6 uA), 1:3 gain-stage mirror (-5.8 uA).
     - ``quiescent_current_90ua``
   * - Q5
     - A 15% row on the model's rejection in dB passes the 3.9 dB defect.
     - moderate
     - Open. The rejection rows compare ripple amplitude and come with the
       model's views.
     - pending entry ``model_views``
   * - S1
     - With pass on stored at vin 3.0 V, releasing en or power down, or
       writing pass on straight after power down, admitted pass for 0.11 to
       0.13 us, and vout went to vin.
     - serious
     - The pass-level leaker is a PMOS to vin gated by nbias, so under_pass
       reads above the pass level whenever the bias is off and the mode
       logic refuses pass on until the comparator runs. At the pass level the
       running bias turns the leaker nearly off, so production test still
       enters pass on at 1.3 V. No bias-good threshold was added.
     - full-chip pass-guard checks at vin 3.6 V (every corner);
       ``lockout_held_levels`` (under_pass above with nbias at 0)
   * - S2
     - 5 mA with a further 100 ohm switched in and removed with 1 us edges
       left the current limit with vout peaking at 1.66 V at slow_cold.
     - serious
     - v1 floor ``kholdo_v1_floor`` (see T1), so that v1 does not rail while
       the limit holds the output.
     - ``overload_release_overshoot``, ``overload_release_settling`` (50 and
       100 ohm, 1 us edges, every corner); 100 ns edges and an 8 mA load
       dropped in 100 ns as stretch rows
   * - S3
     - No circuit fault was caught on a row of the model. The bias resistor
       drawn twice as long leaves the regulator short of 5 mA, which stops
       the model bench.
     - serious
     - The bias fault stays on the transistors' undershoot. A second circuit
       fault draws the feedback divider's units with the lockout divider's
       rhigh unit, so each leg is about 1.1 Mohm instead of 36 kohm at tt and
       the tap's pole comes down near the crossover. The regulator still
       carries 5 mA at every corner, and the model's phase margin falls to
       47.2, 44.6 and 43.8 degrees at tt, slow_cold and fast_cold (51.2 and
       50.4 at slow_hot and fast_hot). The transistors' loop bench gives 41.1
       to 50.2 degrees over the corners at 0.1 and 5 mA with it.
     - fault ``divider_lockout_units`` (``model_phase_margin``)
   * - S4
     - The current limit closes a loop whose stability no bench showed.
     - moderate
     - Limit-loop bench: the regulator enters the limit from enable (50 ohm
       beside 240 ohm), and a 0.5 mA step inside the overload is measured
       for overshoot and ring lobes.
     - ``limit_loop_overshoot``, ``limit_loop_ring_lobes`` (every corner)
   * - S5
     - The lockout rows ran without mismatch, which spreads the rising
       threshold four times more than the corners.
     - moderate
     - The threshold rows run with 16 mismatch samples at every corner, on
       a deck of the sweep alone. The divider's taps were moved to centre
       the pass level in its window after the repair of S1.
     - ``lockout_rising``, ``lockout_hysteresis``,
       ``lockout_pass_level_low``, ``lockout_pass_level_high``,
       ``lockout_sweep_edges``
   * - S6
     - The loop bench at tt had no operating point for one of 16 samples, and
       the whole regulator on a resistive load none at three corners.
     - moderate
     - The node set left most logic nodes at 0 V, and Newton swung those
       that sit at vin through their gates. Every logic node is now hinted
       at its rail. The solution was the same by three routes, so it is
       single. Some samples still need gmin stepping, so the accuracy bench
       keeps its start from en low.
     - ``phase_margin_mismatch`` (tt, 16 samples, 0.1 and 5 mA)
   * - S7
     - Line edges of 1 us also failed at fast_hot.
     - moderate
     - The slew boost (see P2 and T3) serves 2 us edges. 1 us edges stay
       outside 1.08 to 1.32 V at some corners and are printed only.
     - stretch rows ``line_step_low_1us``, ``line_step_high_1us``
   * - S8
     - Figures in the datasheet and in rows L4, L5 and P4 came from earlier
       circuits.
     - moderate
     - The datasheet's tables and the README's figures are written from the
       CI run of this revision; rows L4 and P4 quote only runs that they
       name, and L5 was rewritten from its rerun.
     - ``make datasheet`` from the run's values
   * - S9
     - The brown-out measurement had no tests, and the bench count test
       asserted a fixed 14.
     - moderate
     - Tests of a known answer, a peak during the dip, the settling counted
       from the end of the return edge, an output that stays low, and a
       garbled and a missing table. The count test compares the reader's
       count with the deck lines of the configuration.
     - tests/post.test (brown_out-1 to brown_out-6, fallback-1)
   * - S10
     - The lockout and current-limit schematics opened with summary headers
       and quoted results.
     - minor
     - Bare labels, with one sentence where a device does the unexpected,
       and the faults listed in a table in the README.
     - the schematics' text
   * - S11
     - CI took 14 min 23 s, and one full-chip run of 1.63 ms set its
       critical path.
     - moderate
     - The full-chip sequence is four benches of about a minute each, with
       the register clocked only during frames. Accuracy, line-step,
       brown-out, overload, load-step and short-circuit runs take larger
       time steps where no figure moves by more than 0.4 mV, and the tests
       run beside the configurations. A clean clone ran ``.ci/run`` in
       11 min 19 s on 8 cores, still over the 10 minutes asked: the
       configuration's runs are bound by about 70 minutes of CPU, not by one
       run. Open in ``signoff/pending``.
     - the CI log; entry ``ci_time`` in ``signoff/pending``
   * - S12
     - The table reader refused a repeated time point.
     - minor
     - It keeps the first of two rows at one time and still refuses a
       decreasing one.
     - tests/measure.test (read_table-5 to read_table-7)
   * - T1
     - Leaving the limit is a windup of v1. A class-AB driver fed from v1
       cannot repair it and would move the limit past 30 mA.
     - serious
     - An NMOS follower holds v1 60 to 120 mV under its working level. Its
       gate comes from a replica of the gain-stage input at a twentieth of
       its W/L, and its drain is fed by a mirror of the current limit's
       excess node, so it draws nothing until the limit acts. v1_low turns
       it off. The gain stage stays class A, and the limit stays a balance
       on v2.
     - ``overload_release_overshoot``; ``short_circuit_limit_low``,
       ``short_circuit_limit_high``
   * - T2
     - The whole lockout bench over 16 samples at five corners would cost
       about 50 core-minutes.
     - serious
     - The bench is split. The sweep deck holds one lockout stage and its
       slow ramp, about 2 s a run, so its 80 sampled runs take about a
       minute on two cores. The held levels run once a corner, about 30 s
       a run, since their nearest level lies about seven sigma from a
       threshold.
     - ``lockout_sweep`` and ``lockout`` benches
   * - T3
     - A capacitor from vin to v2 cannot slew v2.
     - moderate
     - The pull-down comes from an 11 pF capacitor from vin into the source
       of a common-gate NMOS on v2, so it conducts only while vin falls. No
       capacitor from vin to v2 was added.
     - ``line_step_low``, ``line_step_high`` at 2 us edges
   * - T4
     - A 1:3 gain-stage mirror lowers its pole to 18 to 34 MHz, near the
       5 mA inner resonance.
     - moderate
     - Kept, since the 5 mA output peaking with the redrawn core stays under
       1.3 at every corner, and the compensation bench was rerun at 0, 0.1
       and 5 mA. The pole-zero script has no node for the mirror, so only
       the peaking row on the transistors sees it.
     - ``output_peaking`` at 5 mA; ``compensation_damping``
   * - T5
     - A 50 ohm overload alone misses the shallow overload that failed.
     - moderate
     - The overload bench also runs 100 ohm, where the limit just acts.
     - ``overload_release_overshoot`` at ``rover`` 100
   * - T6
     - Telling both detectors to read vin low without current repeats S1
       for the pass level, and the held-level checks failed a correct
       repair.
     - moderate
     - Without tail current under_pass reads above the pass level. The
       held-level deck checks under_pass under the pass level at 1.3 V
       with the bias running on every path there, above it at 2.0 and
       3.6 V, above it at 1.3, 2.0 and 3.6 V with nbias held at 0 V, and
       accepts either state at 0.6 and 1.0 V.
     - ``lockout_held_levels`` (every corner)
   * - T7
     - An .ac in the limit state needs an operating point of the railed loop.
     - moderate
     - The limit-loop rows come from a transient that starts with en low.
     - ``limit_loop_overshoot``, ``limit_loop_ring_lobes``
   * - T8
     - The quiescent target counted the mirrors twice.
     - minor
     - The cuts were measured by block from a transient, which the quiescent
       bench now prints, and the repairs add 0.2 uA (v1 floor) and about
       0.1 uA (slew boost).
     - ``quiescent_current_90ua``; the quiescent bench's current by block
   * - U1
     - A vin rise from 0 V under 1 us, unloaded at 3.6 V, lifts vout above
       1.32 V for a few hundred nanoseconds.
     - minor
     - The datasheet sets a 1 us minimum vin rise time.
     - ``power_up_overshoot`` at 1 us
