# Design failures

Each entry is a failure met while the first circuit was built, with its cause and the fix that went in.

## Bias current four times too high
- Failed: the first beta multiplier (RS of about 21 kohm) ran at 8.5 uA a branch instead of 2 uA.
- Cause: the 4u/4u units sit in moderate inversion, where the current goes as 1/RS² rather than the weak-inversion 1/RS.
- Fix: RS of about 50 kohm (rppd 0.5 um by 96 um), 2.1 uA a branch at tt.

## First-stage output without headroom
- Failed: v1 sat at 1.1 V, which left the input pair's output device 0.15 V from triode at tt.
- Cause: the gain-stage input (8u/10u) ran in strong inversion at 8 uA.
- Fix: the gain-stage input and the input-stage load mirror run at 2 uA a square (16u/4u and 20u/4u), so v1 sits near 0.79 V.

## No-load instability of the first compensation
- Failed: -11 degrees of phase margin at 0 mA at tt, and output peaking of 9 to 12 at 0 and 0.1 mA.
- Cause: with Cm2 of 1.35 pF the inner loop through Cm2 and the pass device is barely damped where gmL is smallest, and the zeros of a large Rm1 lifted the loop gain above one again near 1 MHz.
- Fix: Cm1 34 pF, Rm1 0.84 kohm, Cm2 9.6 pF, Rm2 1.1 kohm, found by a sweep of the loop bench at tt and checked at every corner.

## Peaking at no load with a small feed-forward stage
- Failed: output peaking of 1.52 at 0 mA at fast_hot with a 19 uA feed-forward stage.
- Cause: the feed-forward current also sets the pass device's current at no load, and with it gmL and the damping.
- Fix: the feed-forward device is 60u/4u, about 32 uA.

## Overshoot at enable
- Failed: vout reached 1.37 V at tt and 1.48 V at slow_cold after en rose, above the 1.32 V that a mode change may reach.
- Cause: while vout rises the first stage is fully steered and v1 sits near 0.2 V, so the loop takes about 0.7 us to catch the output.
- Fix: a soft start. Two first attempts failed: a switch whose gate ramped through an RC cut the current off abruptly (1.43 V), and a plain RC-discharged mirror left a slow hyperbolic tail that stretched the settling to 17 us. A shunt resistor across the mirror diode cuts the mirror off below 0.8 uA, which gives at most 1.23 V and 8 to 11 us of settling at every corner.

## Overshoot at power-up with en high
- Failed: a 1 us vin ramp with en already high took vout to 1.43 V at slow_cold and 1.40 V at slow_hot, while the settling row still passed.
- Cause: with en high from the start the soft start's ramp node was never precharged, so the block did nothing at power-up.
- Fix: the timing capacitor of the soft start goes to vin instead of vss, so a fast vin ramp lifts the ramp node and starts the block as enable does. The largest vout of the power-up bench is then 1.2004 V after a 1 us ramp and 1.25 V during a 1 ms ramp.

## Output lifted by a fast vin ramp without dvdd
- Failed: a 1 us vin ramp with dvdd at 0 V lifted vout to 0.19 V.
- Cause: Cm2 holds v2 near vout while vin rises, so the pass device conducts until the v2 switch catches up.
- Fix: an output discharge switch (20u/0.5u) on while off is asserted, which holds vout at 28 mV at tt.

## Operating points that fall back to a transient search
- Failed: the loop bench's operating point did not converge at fast_cold with 5 mA after the soft start was added, and once the mode cells were in, 5 of 15 loop runs, 2 of 5 load steps and 34 of 160 accuracy samples converged only by ngspice's transient fallback.
- Cause: the whole regulator with its level-shifter latches is hard for Newton's method from a cold start. Replacing the en or the power-down shifter by a fixed level, or removing almost any single block, let it converge, so no one device is at fault.
- Fix: more source steps and iterations (srcsteps=100, itl1=300) and a 1 Tohm shunt on every node for every simulation of the configuration, and a node set of the regulating state in every bench that starts from an operating point. Every run of those benches then converges without the fallback.
- Found on the way: with the first soft start, whose timing capacitor had no DC path, the fallback left that capacitor half charged, the output sat 12 mV low and the supply rejection read 43 dB at 1 kHz. The soft start now holds its timing node at vss through a resistor in regulation.

## Netlists without devices
- Failed: xschem wrote subcircuits whose devices were all reported missing.
- Cause: the shell's PDK variable named another kit, so the kit's xschemrc looked for symbols there.
- Fix: the Makefile sets PDK to ihp-sg13g2 itself and fails on any "IS MISSING" line.

## Soft start fired again by a vin step while regulating
- Failed: with the loop regulating, a vin step from 2.0 to 3.6 V in 5 us took vout down to 0.92 V at tt and 0.87 V at slow_hot (line step, 0 mA), far under the 1.08 V of the line-step rows.
- Cause: the soft start's timing capacitor sat on vin so that a fast power-up ramp starts it (the power-up note above). It answered every vin slew in the same way, and its mirror pushed current into tap while the loop was already regulating.
- Fix: an arming latch. The capacitor reaches vin through MKICK only while the latch is armed, which it is from power-up and in power down until vout is up and the ramp has decayed. The latch is skewed armed by two 60 fF MIM capacitors and draws nothing once set. The 5 us line step then stays within 1.149 to 1.253 V at every corner, and the power-up and enable rows hold. The old connection is kept as the planted fault `soft_start_cap_to_vin`.

## Fast line steps and dropout recovery (recorded, not fixed)
- Failed: with 1 us edges, vin falling from 3.6 to 2.0 V at 5 mA takes vout down to 0.36 V at tt and 0.15 V at slow_cold, followed by 1.44 V. The rising 1 us edge now gives 1.06 to 1.35 V. Recovering from dropout (vin held at 1.3 V, then raised to 3.6 V in 10 us at 5 mA) overshoots to 1.54 V at tt and 1.63 V at slow_cold. At 0 mA the recovery stays under 1.25 V.
- Cause: the falling edge drags v2 with vin, and Cm2 then draws about 15 mA from vout. In dropout the loop winds up, and vout follows vin until v1 slews back through Cm1.
- Fix: none. The specification sets no line edge faster than the 5 us of the line-step rows, and vin under 2.0 V is outside its range. Production test raises vin from 1.3 V with en low. The figures come from `signoff sim signoff/kholdo.toml line_step --corner tt,slow_cold --at iload=0,5e-3 --at edge=1e-6` and `... --at edge=1e-5 --at vin_low=1.3` on the schematic.

## Mismatch draws that follow the deck's instance order
- Failed: when the bench frame first came before the regulator's instance, all 32 accuracy samples changed and the worst read 0.367% instead of 0.240%.
- Cause: ngspice draws each sample's mismatch in the order of the instances, so the frame's load capacitor took the draws that the regulator's devices had before.
- Fix: every deck instantiates the regulator first and includes the frame after it, so a sample keeps its draws whatever the bench.

## Vias missing from the first layout runs
- Failed: the kit's via procedures drew nothing where the layout script asked for 0.2 um cuts.
- Cause: they read the box in Magic's internal units, while the kit's magicrc sets `units microns`, so the requested cut looked too small and was refused without an error.
- Fix: the layout script switches to internal units around each via call.

## Thick-oxide rings under TGO.f
- Failed: DRC reported the thick-gate-oxide layer of the kit's guard rings 0.84 um wide, under the 0.86 um of TGO.f.
- Cause: the kit's ring is 0.3 um of diffusion, and Magic grows the thick oxide from it by too little for hv devices.
- Fix: the script widens the ring diffusion and adds N-well past it.

## Capacitor straps that missed the top plates
- Failed: TopMetal1 straps across a column of MIM units left some top plates unconnected in LVS.
- Cause: the kit's TopMetal1 plate ends 0.2 um inside the MIM, and only a 1.64 um strip of each column reaches 0.9 um past it.
- Fix: the straps join those strips.

## Output above 1.32 V on a 100 us input ramp
- Failed: the crossings run found vout at 1.3209 V at tt on a 100 us vin ramp with en high, 0.9 mV over the 1.32 V that a mode change may reach. Ramps of 1 us and 1 ms stay under 1.27 V.
- Cause: below about 1.45 V of vin the input stage's tail has no headroom, so the loop idles, the gain stage's load pulls v2 low and vout follows vin about 0.11 V below it. On a 100 us ramp the loop takes over late, and vout peaks at 1.3209 V when vin is at 1.43 V (probe run of the power_up deck at tt, ramp 100 us). A 1 us ramp fires the soft start, and a 1 ms ramp is slow enough for the loop.
- Fix: the under-voltage lockout. Below its threshold (1.91 V rising) the switches hold v1 at vss and v2 at vin with the bias on, and the soft start is re-armed, so every ramp ends with the enable start. The 100 us ramp is now a condition of `power_up_overshoot`, and gives 1.203 V at tt (`signoff sim signoff/kholdo.toml power_up --corner tt`, schematic leaves with the extracted core).

## Pass device capacitances read from the wrong terminal
- Failed: the model's first fit gave the pass device a negative drain capacitance (-0.14 pF at tt, model bench run by hand on the extracted core's netlist), and the model's operating point stopped on the out-of-bounds parameter.
- Cause: the gate capacitances were read from the source and drain currents with the gate driven. The device's charges are not reciprocal in saturation, so the drain's current under a gate drive is not the capacitance that the gate sees from the drain.
- Fix: the model bench reads Cgg and Cgd from the gate's own current, with the gate and then the drain driven, and the drain capacitance from the drain's current less Cgd.

## Gain-stage law fitted past the input device's saturation
- Failed: at slow_cold and slow_hot the gain stage's ln^2 law fitted with an rms error of 28% in ln(I), with n2 at 0.06 (`signoff sim` of the model bench at the five corners, extracted core).
- Cause: above about eight times the load current, the gain stage's input device leaves saturation at 2.0 V and the mirror's current flattens, which no ln^2 law follows.
- Fix: the fit takes the points from 0.05 to 4 times the load current, which covers the step's pull-up and pull-down.

## Input stage sweep too narrow at the hot corners
- Failed: the fit's saturation check refused the input stage at slow_hot and fast_hot, where a sweep of 0.4 V either side of vref reached only 2.9 vlin (the fault check of `bias_resistor_doubled`, whose run without the fault includes the model bench at every corner).
- Fix: the sweep spans 0.6 V either side. The wider sweep also raised the fitted tail current at the other corners, and the model's undershoot at slow_hot fell from 139 to 129 mV against 138 mV on the transistors.

## Model operating point at low bias currents
- Failed: with the bias resistor doubled (the planted fault), the model's operating point at slow_hot did not converge from all nodes at zero (singular matrix at vout and v1), and the step did not run.
- Fix: the model's decks give a node set of 1.2 V on vout and 0.6 V on tap, as the transistor benches give theirs.

## A pass device of 20 fingers caught by no row
- Tried as the circuit fault that must move the model: the pass device drawn with 20 fingers instead of 40, in a copy of the netlist run through the model bench by hand at tt and fast_cold (extracted core). The model follows it (pass gm at 5 mA from 21.3 to 15.4 mS at tt, and the model's undershoot from 95.7 to 124.5 mV against 103.7 to 134.7 mV on the transistors), but every row still holds. A pass device ten times larger lowers the undershoot, and one ten times smaller goes into dropout at 2.0 V, where the regulator's levels cannot be held and the model bench fails rather than catching it.
- So the planted fault became the beta multiplier's resistor drawn twice as long (`bias_resistor_doubled`). Every fitted bias current fell to about a third (the gain stage's load from 8.6 to 3.1 uA at tt), and the model's undershoot reached 254 mV at slow_cold and 285 mV at slow_hot, against 263 and 298 mV on the transistors (model bench on a copy of the netlist, extracted core). The fault check of `signoff run signoff/kholdo.toml` gave the same 285 mV. This held only until the current limit, whose level follows the bias, came in. The note on the bias fault no longer caught through the model gives what followed.

## No current limit
- Failed: with vout shorted to vss through 1 ohm at vin 3.6 V, the pass device carried 154.6 mA, and when the short opened vout reached 3.16 V (short_circuit bench at tt without a limit, schematic leaves with the extracted core).
- Cause: nothing bounds the pass device's current, and the wound-up loop holds v2 at 0 V.
- Fix: kholdo_current_limit with a 1:80 sense finger in kholdo_pass. The short then carries 13.2 to 22.3 mA over the corners and vout peaks at 1.2025 V after the opening.

## Current limit close to its floor at slow_cold
- Failed: the first cut, with a 1:64 sense mirror (MSENSE_DIODE of 64 fingers), limited at 10.56 mA at slow_cold against the 10 mA row, and at 13.4 mA at tt and 17.85 mA at fast_hot (short_circuit bench at the five corners).
- Cause: the limit follows the bias current, which is lowest at slow_cold, and the first ratio put tt at the low end of the 10 to 30 mA window.
- Fix: MSENSE_DIODE of 80 fingers (1:80), which centres the limit in the window: 13.17 mA at slow_cold, 16.70 at tt, 22.28 at fast_hot.

## Frame parameter in an unused branch
- Failed: the first short-circuit deck stopped in ngspice with "Undefined parameter [iload]".
- Cause: the bench frame's load lines name iload, and ngspice evaluates them even with steady_load cleared.
- Fix: the deck sets iload=0, as the quiescent deck does.

## Lockout output held by a floating node after vin falls
- Failed: with the first lockout (a 5-transistor comparator driving a PMOS switch in series with a pbias-fed PMOS into the ok node, a leaker gated near 0.18 vin and a keeper gated by low_vin), low_vin stayed low at vin 1.0 to 1.6 V after a fall from 2.2 V, and was already low at vin 1.0 V on the ramp from 0 V (a development deck of the lockout alone at tt).
- Cause: below about 1.0 V of vin the bias start-up pulls pbias low, so the series feed device conducts, while the comparator output that gates the switch floats low without tail current. Once the ok node was high, the keeper (gated by low_vin) was off and the leaker, gated at 0.3 V, could not discharge it.
- Fix: the ok node is the vref-side drain of the pair and its only pull-up is the tap-side current through a 1:1 PMOS mirror, so no current means no pull-up. The leaker is gated by tap1 and the keeper is gone.

## Ok node pulled up at low vin by a folded pull-down
- Failed: with the vref-side current folded through a PMOS and an NMOS mirror to pull the ok node down, both outputs dipped to 0.25 to 0.5 V below 0.9 vin on ramps from 0 V to 0.6, 1.0 and 1.3 V (lockout bench at tt, second version of the cell).
- Cause: the folded pull-down needs a PMOS and an NMOS gate drop in series and the tap-side pull-up only one, so at 0.6 to 0.9 V of vin the pull-up worked and the pull-down did not.
- Fix: the pair's vref-side drain pulls the ok node down directly, which needs less headroom than the pull-up.

## Lockout threshold read late on the sweep
- Failed: a 55 fF capacitor on each ok node made the thresholds depend on the ramp rate: 1.924 V rising and 1.761 V falling, 163 mV of hysteresis against 90 mV designed (lockout bench at tt, 0.5 V per 100 us).
- Cause: with about 0.1 uA of tail current the comparator's output current near the threshold is only gm times the overdrive, so a large output capacitance needs several microseconds of overdrive to switch.
- Fix: no capacitor on the ok nodes, and a bench sweep of 0.2 V per 100 us. Halving the rate moved a threshold by 3.9 mV at most.

## Lockout outputs slow to rise at ss, -20 C below 0.6 V of vin
- Failed: on ramps from 0 V, low_vin lagged vin by up to 0.36 V at vin 0.5 to 0.6 V, under 0.9 vin (lockout bench at slow_cold, 12 failures). The held values were right.
- Cause: the output inverter's hv PMOS has about 0.5 V of gate drive there, a few pA at ss, -20 C, and cannot charge the output as fast as vin rises. A stronger inverter helped little.
- Fix: 75 fF of cap_cmim from vin to each output, as the level shifters have, so an output follows a ramp until its inverter takes over.

## Brown-out to 1.8 V not locked out
- Failed: with the lockout's first thresholds (1.88 V rising, 1.79 V falling), a 2 us dip from 3.6 to 1.8 V never locked out, and the wound-up loop took vout to 1.56 V at tt on the return (brown_out bench at tt, dip 1.8 V, no load).
- Cause: the dip stays above the falling threshold. A 2 us fall from 3.6 V pulls vout to about 1.07 V, since the gain stage's 8 uA sink has no margin left beyond following vin with v2, so v1 runs to its rail, and the regulator overshoots when vin stops falling.
- Fix: the falling threshold moved to 1.85 V (1.91 V rising, 60 mV of hysteresis), so every dip to 1.8 V locks out.

## Lockout too late on a 2 us fall
- Failed: with the falling threshold at 1.85 V, a 2 us dip to 1.8 V still reached 1.53 V at fast_cold and 1.32 V at fast_hot before low_vin rose, about 0.6 us after vin crossed the threshold (brown_out bench at the five corners, dip 1.8 V).
- Cause: tap1 lagged the fall by about 50 mV behind the divider's 3 Mohm and the gates on tap1, and with 0.16 uA of tail and 15 mV of overdrive at the tap the comparator took another 0.3 us.
- Tried: a floor on v1 (an NMOS follower from vin with its gate at 0.9 to 1.3 V, in a scratch copy of the bench) brought fast_cold only to 1.41 V, and 5 or 10 pF from vin to v2 to 1.45 V, since both leave the loop wound up until the lockout acts.
- Fix: 124 fF of cap_cmim across the divider's upper legs, so tap1 follows the fall, and a lockout tail of 0.3 uA. low_vin now rises 0.3 us after the crossing, and the dip peaks at 1.27 V (fast_hot, 240 ohm) or stays at 1.20 V elsewhere.

## Lockout divider drawing current in power down
- Failed: the full-chip check of the power-down current read 1.14 uA at tt with vin 3.6 V, against 1 uA (full_chip bench at tt, vdd 3.6).
- Cause: the lockout's 2.9 Mohm divider stayed across vin.
- Tried: a PMOS in series at the divider's top, gated by off, gave 2.53 uA decaying over 40 us, because the taps fell to 0 V, the leakers gated by tap1 turned off, and the ok nodes floated into the output inverters' mid-range.
- Fix: an NMOS at the divider's foot gated by off_b. In power down the taps then sit at vin, the leakers hold both outputs high, and the full-chip check reads 0.05 to 0.30 uA over the corners.

## Pass on held past the pass level while vin rises
- Failed: with pass on stored and vin rising from 1.3 to 3.6 V in 20 us, vout followed vin up to 1.497 V at slow_cold before the pass level released it, 3 mV under the 1.5 V check (full_chip bench at the five corners).
- Cause: the pass-level comparator ran on 0.16 uA of tail, and tap2 lagged vin behind the divider, so under_pass fell about 0.5 us late.
- Fix: 38 fF across the upper legs to tap2, a pass-level tail of 0.3 uA, and the pass level 20 mV lower (1.39 to 1.42 V). The peak is now 1.460 V at slow_cold and 1.436 V at tt.

## Mode logic: both v2 switches closed on an input edge
- Failed: the first version of the mode logic with low_vin and under_pass (hold = nand(off_b, locked_b), pass = not nand3(off_b, pass_on, under_pass)) closed v2 to vin and v2 to vss together for up to 1.75 ns on input edges, with both gate drives near 3 V (mode_logic truth table at tt, codes 44 to 47 and 60 to 63, read on every time step in a scratch copy of the bench).
- Cause: hold_b and pass were decoded in parallel from the same inputs, so on entering pass on from a held state pass rose two gate delays before hold_b did, and on leaving it hold_b fell before pass. The static truth table cannot see this.
- Fix: pass = nor(admit_b, hold) and hold_b = nand(hold_request, pass_b), so that each switch waits for the other to open. The bench reads the shared gate drive on every time step of the truth-table run (v2_both_on_v, 0.3 V at most).

## Mode logic: shared v2 gate drive over 0.3 V at the fast corners
- Failed: with the break-before-make pair and minimum-size pull-downs, v2_both_on_v was 0.46 V at fast_cold and 0.49 V at fast_hot (0.28 V at tt), so the bench failed at both fast corners (mode_logic bench at the four outer corners).
- Cause: the nor's 0.3u pull-downs emptied the pass switch gate slowly and let the edge of hold couple 0.3 V onto pass, and the mid-rail pass_b inverter released hold_b while pass was still at 0.5 V.
- Fix: 1u pull-downs in the nor and a 2u pull-down in the pass_b inverter, which gives it a low threshold. v2_both_on_v is now 0.07 to 0.17 V over the five corners.

## Mode logic bench: aborted slow ramp counted as a pass
- Failed: at fast_cold the 1.1 ms ramp run stopped at 47 us with "Timestep too small", and the deck still printed its ramp figures from the partial run and failures = 0 (mode_logic bench at fast_cold; signoff reported the row as not measured from the log).
- Cause: the truth table's pulse trains still switched during the ramp runs, with 1 us steps, and the deck did not check that a run reached its end.
- Fix: the truth-table inputs are set flat with alter before the ramp runs, and each run counts a failure unless its last time point reaches the stop time.

## Reset test: unreset mode code not seen
- Failed: with the code left out of the register's reset branch the reset test gave 0 unknown outputs.
- Cause: the test never pulsed sle after reset without loading a valid frame first, so the unknown code never reached an output.
- Fix: the test pulses sle once after reset with the frame still cleared and checks every output. With the fault mode_code_not_reset it gives 120 unknown outputs, and the main testbench 5606 failures (logic bench on a patched copy).

## Operating points of the accuracy samples with the lockout
- Failed: with the lockout and the current limit in, 1 or 2 of the 16 mismatch samples at vin 2.0 V stopped with "The operating point could not be simulated successfully" at tt, slow_cold, slow_hot and fast_hot (accuracy bench at the five corners). Each sample that failed moved when a node set or an option changed, and further node-set hints for the lockout's taps and the current limit's sense node made every sample fail at four corners.
- Cause: the regulating operating point now holds two more feedback loops (the lockout's hysteresis and the current limit's excess mirror), and Newton iteration from the node set lands in it for only some samples.
- Fix: the accuracy bench starts with en low, whose operating point is the regulator off, and enables it at 2 us. Every sample then runs at every corner (0.012 to 0.28% over 160 runs). Starting instead from vin at 0 V stopped one fast_cold sample with "timestep too small".

## Time step collapsing at the lockout's edges
- Failed: a brown-out dip to 1.8 V at fast_cold with 240 ohm and the 100 us power-up ramp at fast_cold stopped with "timestep too small" (trouble at the en level shifter's input inverter) just as the lockout switched (brown_out and power_up benches at the five corners).
- Fix: a charge tolerance of 1e-16 C (default 1e-14 C) in every run. Removing either speed-up capacitor, or a smaller maximum step, also let the run through, so the stop lies with the time-step control and not with the circuit.

## Bias fault no longer caught through the model
- Failed: the fault check of `bias_resistor_doubled` against `model_undershoot` counted no catch, because the model bench stopped at slow_cold and fast_cold (`signoff run signoff/kholdo.toml`, faults, extracted core). The regulating operating point at 5 mA did not converge, and once the bench read it from a transient, the fitted model's loop gain was zero at slow_cold.
- Cause: the current limit is set by the bias. With the bias at a third, it limits near 5 mA at the cold corners, where the regulator settles at 1.187 V with v1 at 0.08 V, and a model fitted there has its input stage saturated.
- Fix: the model bench reads the regulating state at the end of a run from enable into a resistive load, so it no longer depends on the whole regulator's operating point, and the fault is caught on the transistors' `undershoot` (291 mV at slow_cold, 295 mV at slow_hot, runs of the load_step bench on a patched copy). The model then still followed it, to 284 mV at slow_hot (model bench on the patched copy).
- Rerun with the divider fault added: with the bias fault the limit lies between 3.67 mA at slow_cold and 6.32 mA at fast_hot (short_circuit bench at the five corners on a patched copy, extracted core), vout sits at 1.01 to 1.15 V at 5 mA in the model bench's regulating run, and the bench stops in its input-stage fit at every corner ("the curve never reaches 0.0"). The transistors' undershoot is 668 mV at tt, 1709 mV at slow_cold, 303 mV at slow_hot, 1559 mV at fast_cold and 187 mV at fast_hot (load_step bench on the patched copy), so `undershoot` still catches the fault. The circuit fault that the model catches is now the divider drawn with the lockout's resistor unit (`divider_lockout_units`, on `model_phase_margin`).

## v1 floor below the 1:3 gain stage
- Failed: a floor fed from vin and set by a replica of the gain-stage input at 8u/16u sat 182 mV under v1's working level, and the output still reached 1.281 V on the release of a 100 ohm overload at slow_cold. At 8u/32u the rows passed, but the follower leaked about 0.1 uA into v1 in regulation, which put vout 1.2 to 1.5 mV low, raised the undershoot at slow_hot from 137.2 to 140.4 mV and stopped the model bench's fit at tt ("the curve never reaches 0.0", since the input stage's output conductance is only about 0.46 uS) (overload, load_step and model benches, extracted core with the 1:1 gain stage).
- Cause: a follower on vin conducts a little at every level of v1, and v1 is a node of about 2 Mohm.
- Fix: the follower's drain is fed by a mirror of the current limit's excess node, so it carries nothing until the limit acts.

## Limit loop with a slow tail after the 1:3 mirror
- Failed: with the 1:3 gain-stage mirror, the slew boost and the v1 floor together, a 0.5 mA step inside the 50 ohm overload dipped 7 mV past its final value and crept back over about 8 us, which the limit-loop bench read as 53.6% of overshoot at slow_cold, 26.5% at slow_hot and 24.6% at tt (`signoff run signoff/kholdo.toml`, extracted core). The floor alone had given under 0.012% with the 1:1 mirror.
- Cause: the floor's replica (8u/40u) was sized at a twentieth of the old gain-stage input (16u/4u). Against the new input (5.33u/4u) it was a sixth, so v1 sat on the floor with the gain stage still sourcing several microamperes onto v2, and the main loop took part in the limit loop through Cm1.
- Fix: the replica is 4u/60u, again a twentieth of the gain-stage input. The overshoot is then 0.80 to 2.97% with no ring lobe at the five corners, and the 100 ohm overload releases at 1.201 V at slow_cold instead of 1.237 V (limit_loop and overload benches).

## Operating points and time steps with the v1 floor
- Failed: node-set hints with fixed levels for the floor's gate (1.45 V) let the line step at tt and no load converge but broke the short-circuit and brown-out operating points at slow_cold. Without any hint the compensation bench's operating point at no load failed at tt. With a follower of 20 fingers the 1 ms power-up ramp at slow_cold stopped with "timestep too small" at 708.8 us (at the en level shifter's inverted input) as the pass-level detector switched.
- Cause: not found. The same run passed with 1 Gohm added from the follower's drain to vin or to vss, and with 22 fingers, so the stop lies with the time-step control near that switching edge rather than with the circuit.
- Fix: the node set hints v1_low at 0 V instead of the floor's own nodes, and the follower has 22 fingers. The floor cell is placed and listed last, because a cell in the middle of the netlist changed the mismatch draws of every block after it.

## Quiescent current with the drawn core behind the schematic
- Failed: the first quiescent run after the 1:3 mirror still read 94.05 uA at tt with every block as its schematic.
- Cause: the core's schematic for a --schematic run is build/layout/kholdo_core.spice, which only `make all` rebuilds, and only the leaf netlists had been made.
- Fix: none needed in the circuit. Runs after a change to a core leaf start from `make all`.

## Slew boost that started late
- Failed: a common-gate sink on v2 with its gate on nbias and a diode clamp on the coupled node kept vout only within 1.010 to 1.336 V (line_step, slow_cold, 2 us edges, 5 mA, scratch deck). A wider sink gave 1.014 V and a 45 nA mirror sink on the coupled node 1.030 V.
- Cause: the coupled node rested about 0.4 V from the sink's turn-on, so the boost started 0.5 us into the fall, and after a rising edge the node relaxed too slowly. Every picocoulomb that v2 lacks comes out of vout through Cm2, about 0.1 V a picocoulomb.
- Fix: the sink's gate sits on a replica diode stack fed with about 10 nA, so the sink rests at 34 to 57 nA and conducts as soon as vin falls, and a PMOS copy gives that rest current back to v2. A gate bias taken from vout was also tried and dropped, since its rest current spread from 4 nA at slow_cold to 1.27 uA at fast_hot. A 2.7 pF capacitor from vin to v2 changed the lowest vout by 2.5 mV only.

## Slew boost charged in power down
- Failed: with the boost's gate capacitor left charged while en was low, the full-chip run at tt failed three checks. The sink drew 20 uA with en low and 35 uA in power down from v2, which the power-down switch holds at vin, and vout reached 0.20 V on the fast vin ramp. Without a wide NMOS on vss at the coupled node, `ramp_fast_vout_v` at fast_hot was 0.0983 V against its 0.1 V, since the coupled node fell to -0.23 V when vin collapsed and the sink pulled v2 down 37 mV before the next ramp (full_chip bench, extracted core).
- Fix: a switch on off empties the gate in power down, and a wide NMOS with its gate on vss takes the coupling current when vin collapses.

## Time step collapsing again with the slew boost
- Failed: about one run in a hundred stopped with "timestep too small" on the lockout's and the pass-level comparator's edges (for example power_up at fast_cold with the 1 ms ramp, at 393 us, trouble at the en level shifter's inverted input), a different run each time the boost's sizes changed, and never the same runs without the boost.
- Cause: not found in the boost, which only changes the time steps near those edges.
- Fix: an absolute current tolerance of 1e-14 A in every run, with which every run of the configuration converged.

## Compensation bench without a no-load operating point at slow_cold
- Failed: with the slew boost, the v1 floor and the 1:3 mirror together, the compensation bench's operating point at no load failed at slow_cold (`signoff run signoff/kholdo.toml`, extracted core). A hint of the current limit's excess node at vin let it converge, but the same hint in the shared frame made the noise, supply-rejection, load-step and line-step operating points fail at slow_cold.
- Cause: not found. The regulating solution is reached by Newton iteration from the node set, and which runs reach it changes with every node added.
- Fix: only the compensation bench's operating-point deck carries the excess hint. Its rows hold at the five corners (phase agreement 0.92 to 1.37 deg).

## Pass mode admitted while the bias restarts
- Failed: with pass on stored at vin 3.0 V (tt) or 3.6 V (fast_hot), no load, releasing en, releasing power down, or writing pass on straight after power down gave `pass` for 0.11 to 0.13 us, and vout followed vin to 3.0 and 3.6 V (design review of the protected regulator, S1).
- Cause: off_b rises about 0.1 us before nbias. Without tail current the pass-level comparator's leaker pulled pass_ok to vss, which reads "under the pass level", so the mode logic admitted pass on until the comparator woke up. The 800 um pass device charges 100 pF to vin within nanoseconds.
- Fix: the pass-level leaker now pulls pass_ok to vin, so under_pass reads "above the pass level" without tail current, and its ramp capacitor sits on pass_ok. The lockout output keeps its own safe state, vin low.

## Pass-level leaker as a three-device stack
- Failed: a leaker of one PMOS with its gate on vss lowered the falling pass level to 1.316 V at slow_cold, under the 1.35 V limit, since the tail is weakest there (lockout bench at five corners). A stack of three such devices kept the level inside its window, but one of eight mismatch samples of the brown-out bench at fast_hot stopped with "timestep too small" at 52.6 us, as the pass-level comparator switched on vin's return, and the lockout bench at fast_cold stopped in the same way on the 1 us ramp to 1.3 V. The same brown-out sample ran through with the stack's two inner devices shorted out and every mismatch draw kept.
- Cause: the stack's inner nodes are held only by subthreshold channels of 100 um, and the time-step control failed on them as pass_ok moved.
- Fix: one PMOS whose gate is nbias. It is fully on while the bias is off and nearly off at the pass level once the bias runs, so the pass level is set by the comparator alone. The divider taps were moved to centre the level in its window, and every brown-out sample at fast_hot then ran.

## Pass on released late with a ramp capacitor on pass_ok
- Failed: with the 49 fF capacitor from vin to pass_ok that kept under_pass low on fast ramps, vout followed vin up to 1.566 V at slow_cold (1.506 to 1.577 V over the corners) while vin rose from 1.3 to 3.6 V in 20 us with pass on stored (full_chip_pass bench). A 16 fF capacitor still gave 1.519 V, a doubled tail 1.546 V, and an input pair of W/L 64 with a doubled tail 1.500 V.
- Cause: at slow_cold and vin 1.45 V the pair's gates sit at vref, 0.6 V, in deep weak inversion, and the bias itself is weak, so the comparator has only tens of nanoamperes to lift pass_ok. pass_ok crossed the inverter's threshold about 1 us after tap2 crossed vref. Without the capacitor the release came 22 mV after the pass level, but then vin returning from 0 V in 1 us with pass on stored put 3.1 to 3.6 V on vout, since pass_ok lagged at 0 V while the bias started (a scratch bench of the pass guard sequence with vin collapsed and returned in 1 and 10 us).
- Fix: no capacitor, and the pull-up gated by nbias at 0.5u/10u, strong while the bias starts and nearly off at the pass level once it runs. The release peak is 1.435 to 1.475 V over the corners, and the fast return from 0 V stays at or under 1.42 V, the 10 us return under 1.47 V (same scratch bench). The pass level over 16 samples at every corner lies within 1.394 to 1.458 V.

## Regulating operating point that failed for some mismatch samples
- Failed: the loop bench at tt with 16 samples had no operating point for sample 9 at 0.1 and 5 mA, and an operating-point deck of the whole regulator failed in 9 of 320 runs over the five corners and 32 samples, after gmin stepping, the 100-step source ladder and ngspice's transient search (loop bench and a scratch operating-point deck, extracted core). Every node read NaN after the first Newton iterations, so the en level shifter's inverted input, the first row of ngspice's table, was named in the log without being the cause.
- Cause: the node set hinted the regulating levels of the loop and of a few logic nodes, and left the other logic nodes at 0 V: the mode logic's inner gates, the inactive level shifters, the soft start's latch, the bias start-up and the lockout's comparator outputs. Many of them sit at vin, and Newton swung them through their gates' high gain. Three routes to a solution (one more node hinted, the slew boost's coupled node forced, a 100 us supply ramp) gave the same node voltages within 10 uV, so the solution itself is single.
- Fix: every logic node is hinted at its rail in the shared frame. The same deck then converged in all 320 runs, 10 of them after gmin stepping, and in all 160 runs at vin 2.0 and 3.6 V.
- Still fragile: after the pass-level pull-up grew to 0.5u/10u, 24 of the 32 sampled loop runs at tt needed gmin stepping (all converged), and 2 of the 160 accuracy operating points at fast_hot and vin 2.0 V failed. Hints of the lockout's mirror diodes made it worse (3 of 160), so they were left out. The accuracy bench therefore stays a run from en low, which reaches every sample.

## Circuit faults that moved no model row
- Tried as the circuit fault that the model must catch, each on a patched copy through the model bench at slow_hot and fast_cold (extracted core). The pass device and its sense finger at 1 um of length gave a model undershoot of 231.7 mV at slow_hot (256.2 mV on the transistors) and 119.6 mV at fast_cold, since the undershoot is set mostly by the gain stage's sink. Divider units ten times as long left the model's phase margin at 57.3 and 50.5 degrees, and divider units of rhigh at the rppd size at 68.7 and 65.6 degrees. Bias mirrors drawn with two units instead of four stopped the bench, because the current limit follows the bias and fell under 5 mA.
- A pass device twice as large lowers the model's undershoot (130 to 100 mV at slow_hot with the parameters edited by hand), so it cannot be the fault either.
- The fault kept is the divider drawn with the lockout's rhigh unit. Each leg grows to about 1.1 Mohm at tt, the tap's pole with the fb input falls to about 0.7 MHz, and the model's phase margin falls to 47.2, 44.6 and 43.8 degrees at tt, slow_cold and fast_cold (51.2 and 50.4 at slow_hot and fast_hot), while the regulator still carries 5 mA everywhere (model, load_step and accuracy benches on the patched copy).

## Flow stopped under a parallel make
- Failed: with the tests and the configurations run side by side by `make -k -j4`, the register's flow stopped with "No rule to make target 2_1_floorplan.sdc" (clean-clone `.ci/run`), so the three flow rows gave no value.
- Cause: the flow's own make inherited the outer make's job server and flags, and ran its stages out of order.
- Fix: the flow script clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it starts the flow's make. The flow then passed under `make -j4` (19.53 ns of setup slack).

## CI over ten minutes
- Failed: a clean clone ran `.ci/run` in 11 min 19 s on 8 cores against the 10 minutes asked, with SIGNOFF PASS on both configurations. The models configuration's rows took 552 s and its faults 121 s (run folder times of that run: accuracy 885 s of CPU over its 160 runs, the four full-chip benches about 1,040 s, brown-out 326 s, mode logic 282 s, overload 270 s).
- Tried, in order: the full-chip sequence split into four benches with the register clocked only during frames, which ended the single long run but saved little CPU, since the time goes into the mode changes and start-ups rather than the clock; the accuracy rows read from the operating point (about 0.7 s a run instead of 6.5 s), dropped again when two of its 160 operating points failed; larger time steps in six benches (no figure moved by more than 0.4 mV) and the tests beside the configurations.
- Cause: the runs are bound by about 70 minutes of CPU in all, not by one long run, and the faults run after the rows, led by the divider fault's five model benches two at a time.
- Open in `signoff/pending` as `ci_time`.
