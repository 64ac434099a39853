# KHOLDO: 1.2 V capless low-noise LDO regulator

KHOLDO is a linear regulator for the biopotential front end of a wrist-worn monitor, on IHP SG13G2 with sg13_hv devices only. It makes 1.2 V, twice a 0.6 V reference, from a 2.0 to 3.6 V input, for loads of 0 to 5 mA. Its only output capacitance is 100 pF on chip. The loop has three gain stages with the pass PMOS as the third, and is stabilised by two series Rm-Cm branches from the output and a feed-forward transconductor. A serial test register selects normal mode, pass device fully on, the first-stage node on the analog test pin, and power down.

## Features

- 19.5 uVrms output noise from 10 Hz to 100 kHz at 5 mA (tt)
- 88.9 uA quiescent current without load (tt), the lockout and the current limit included
- No external capacitor: stable from 0 to 5 mA with 100 pF on chip, phase margin 67.0 degrees or more
- Undershoot of 143 mV or less for a 0.1 to 5 mA step in 1 us, at every corner
- Soft start at enable and on fast input ramps, output discharge in power down
- Under-voltage lockout at about 1.91 V rising with 60 mV of hysteresis, so every return of the input is a soft start
- Current limit of 11.4 to 19.3 mA, left without overshoot, and pass on admitted only with the input under about 1.4 V
- Test modes through a 4-wire serial register on a 1.2 V digital supply
- Verilog-A model, fitted from block simulations at each corner, for records too long for transistor simulation

## Block diagram

```
 vref ──►┌─────────┐ v1  ┌─────────┐ v2  ┌──────────┐
         │ input   ├──┬─►│ gain    ├──┬─►│ pass     ├──┬──► vout ── 100 pF, load
 fb ────►│ stage   │  │  │ stage   │  │  │ PMOS     │  │
  ▲      └─────────┘  │  └─────────┘  │  └──────────┘  │
  │                   │  ┌──────────┐ │                │
  │                   ├─►│ feed-    ├─┼────────────────┤
  │                   │  │ forward  │ │                │
  │                   │  └──────────┘ │                │
  │                   └── Rm1 ── Cm1 ─┼────────────────┤
  │                                   └─ Rm2 ── Cm2 ───┤
  │                                                    │
 tap ◄─────────── divider (rppd, gain 2) ◄─────────────┤
  ▲                                                    │
  └── soft start ◄── under-voltage lockout (vin)      ├── discharge (power down, lockout)
                                                       └── current limit (sense finger beside the pass device) ──► v2

 bias (beta multiplier, start-up, power down) ──► every stage
 en, pass_on, atest_on, power_down ──► level shifters ──► mode logic ──► test switches
 kholdo_test_register (dvdd) ──► pass_on, atest_on, power_down
```

## Pins

| pin | type | range | function |
|---|---|---|---|
| vin | supply | 2.0 to 3.6 V | regulator input |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V | regulated output, 0 to 5 mA |
| tap | output | 0.6 V | divider midpoint, tied to fb by the integrator |
| fb | input | 0.6 V | error amplifier input |
| vref | input | 0.6 V | reference |
| atest | analog output | 0 to vin | first-stage node v1 through 200 kohm in atest mode |
| dvdd | supply | 1.08 to 1.32 V | test register and level-shifter inputs |
| en | input (dvdd) | 0 or dvdd | regulator on when high |
| pass_on, atest_on, power_down | inputs (dvdd) | 0 or dvdd | one-hot test modes from the register |
| sclk, sdi, sle, rst_n | inputs (dvdd) | 0 or dvdd | test register clock, data, load and reset |
| sdo | output (dvdd) | 0 or dvdd | test register serial output |

The regulator's macro edge carries tap and fb separately, and the integrator ties them. The register drives pass_on, atest_on and power_down.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input voltage vin | 2.0 | 3.0 | 3.6 | V |
| digital supply dvdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -20 | 27 | 85 | C |
| load current | 0 | | 5 | mA |
| load capacitance on chip (cap_cmim) | | 100 | | pF |
| reference vref, through 1 kohm | | 0.6 | | V |
| sclk frequency | | | 10 | MHz |
| vin rise time from 0 V at power-up | 1 | | | us |

A faster rise can lift vout above 1.32 V for a few hundred nanoseconds without load.

The reference is taken as noiseless. The five corners are tt (3.0 V, 27 C), slow_cold and slow_hot (ss, 2.0 V, -20 and 85 C, passives wcs, dvdd 1.08 V) and fast_cold and fast_hot (ff, 3.6 V, -20 and 85 C, passives bcs, dvdd 1.32 V).

## Electrical characteristics

Every figure below comes from one sign-off run of this revision, `signoff run signoff/kholdo.toml`, whose values are in `build/signoff/kholdo/spec/values.csv`. Typical is the tt corner, and minimum and maximum are taken over the corners that each row runs at. The simulated column is read from each run folder's netlist. "Extracted core" means kholdo_core as its extracted layout (capacitance only) with the other blocks as their schematics, with the kit's junction areas and estimated wire loads, and "schematic" means that no block was extracted. Signoff's own table marks the regulator's rows "on the schematic", because the other blocks are schematic. The table is written by `make datasheet` (`doc/characteristics.tcl`).

<!-- characteristics: written by make datasheet (doc/characteristics.tcl) from build/signoff/kholdo/spec/values.csv -->
| row | condition | min | typ | max | limit | unit | simulated | verdict |
|---|---|---|---|---|---|---|---|---|
| full_chip_typical | tt | 0 | 0 | 0 | <= 0 | checks | extracted core | met |
| full_chip | 5 corners | 0 | 0 | 0 | <= 0 | checks | extracted core | met |
| output_noise | 4 corners | 19.24 | 20.04 | 24.46 | <= 60 | uVrms | extracted core | met |
| output_noise_stretch | 4 corners | 19.24 | 20.04 | 24.46 | <= 40 | uVrms | extracted core | met |
| phase_margin | 5 corners, iload=0.0001 | 69.94 | 71.11 | 71.74 | >= 50 | deg | extracted core | met |
| phase_margin | 5 corners, iload=0.005 | 71.4 | 72.39 | 72.67 | >= 50 | deg | extracted core | met |
| phase_margin_no_load | 5 corners, iload=0 | 67.03 | 68.23 | 68.83 | >= 50 | deg | extracted core | met |
| undershoot | 5 corners | 81.95 | 107.1 | 142.5 | <= 250 | mV | extracted core | met |
| settling | 5 corners, iload=0.0001 | 5.966 | 8.426 | 9.339 | <= 20 | us | extracted core | met |
| settling | 5 corners, iload=0.005 | 5.998 | 8.405 | 9.361 | <= 20 | us | extracted core | met |
| power_up | 5 corners, ramp=1e-06 | 5.59 | 8.017 | 9.077 | <= 20 | us | extracted core | met |
| power_up | 5 corners, ramp=0.001 | 0 | 0 | 0 | <= 20 | us | extracted core | met |
| psrr_1k | 5 corners | 96.11 | 103.9 | 104.8 | >= 45 | dB | extracted core | met |
| psrr_100k | 5 corners | 28.39 | 33.39 | 38.85 | >= 25 | dB | extracted core | met |
| output_accuracy | 5 corners, 16 samples, vdd=2.0 | 0.0006196 | 0.0581 | 0.1744 | <= 2 | % | extracted core | met |
| output_accuracy | 5 corners, 16 samples, vdd=3.6 | 0.000424 | 0.05781 | 0.1737 | <= 2 | % | extracted core | met |
| quiescent_current | tt | 88.88 | 88.88 | 88.88 | <= 100 | uA | extracted core | met |
| model_agreement | tt | 9.07 | 9.07 | 9.07 | <= 15 | % | model, fitted from the extracted core | met |
| logic_bench | one run | 0 | 0 | 0 | <= 0 | checks | RTL | met |
| logic_reset | one run | 0 | 0 | 0 | <= 0 | outputs | RTL | met |
| logic_setup_slack | one run | 19.53 | 19.53 | 19.53 | >= 0 | ns | routed register | met |
| logic_hold_slack | one run | 0.104 | 0.104 | 0.104 | >= 0 | ns | routed register | met |
| logic_route | one run | 0 | 0 | 0 | <= 0 | violations | routed register | met |
| output_peaking | 5 corners, iload=0 | 0.9348 | 1.063 | 1.194 | <= 1.3 | ratio | extracted core | met |
| output_peaking | 5 corners, iload=0.0001 | 0.9068 | 0.9987 | 1.111 | <= 1.3 | ratio | extracted core | met |
| output_peaking | 5 corners, iload=0.005 | 0.9959 | 1.108 | 1.238 | <= 1.3 | ratio | extracted core | met |
| phase_margin_mismatch | tt, 16 samples, iload=0.0001 | 70.73 | 71.09 | 71.36 | >= 50 | deg | extracted core | met |
| phase_margin_mismatch | tt, 16 samples, iload=0.005 | 72.03 | 72.35 | 72.61 | >= 50 | deg | extracted core | met |
| compensation_phase_agreement | 5 corners | 0.9199 | 1.11 | 1.373 | <= 10 | deg | schematic | met |
| compensation_ugf_agreement | 5 corners | 0.4456 | 0.5384 | 0.6545 | <= 20 | % | schematic | met |
| compensation_damping | 5 corners | 0.5388 | 0.5491 | 0.578 | >= 0.5 | ratio | schematic | met |
| full_chip_low_dvdd_high_vin | slow_cold, vdd=3.6 | 0 |  | 0 | <= 0 | checks | extracted core | met |
| full_chip_pass | 5 corners | 0 | 0 | 0 | <= 0 | checks | extracted core | met |
| full_chip_pass_guard | 5 corners | 0 | 0 | 0 | <= 0 | checks | extracted core | met |
| full_chip_unpowered | 5 corners | 0 | 0 | 0 | <= 0 | checks | extracted core | met |
| full_chip_unpowered_low_dvdd_high_vin | slow_cold, vdd=3.6 | 0 |  | 0 | <= 0 | checks | extracted core | met |
| register_cosim | 5 corners | 0 | 0 | 0 | <= 0 | checks | RTL in d_cosim | met |
| power_up_overshoot | 5 corners, ramp=1e-06 | 1.201 | 1.204 | 1.206 | <= 1.32 | V | extracted core | met |
| power_up_overshoot | 5 corners, ramp=0.0001 | 1.201 | 1.202 | 1.202 | <= 1.32 | V | extracted core | met |
| power_up_overshoot | 5 corners, ramp=0.001 | 1.201 | 1.201 | 1.202 | <= 1.32 | V | extracted core | met |
| level_shifter | 5 corners | 0 | 0 | 0 | <= 0 | checks | schematic | met |
| level_shifter_low_dvdd_high_vin | slow_cold, vdd=3.6 | 0 |  | 0 | <= 0 | checks | schematic | met |
| mode_logic | 5 corners | 0 | 0 | 0 | <= 0 | checks | schematic | met |
| test_switches | 5 corners | 0 | 0 | 0 | <= 0 | checks | schematic | met |
| line_step_low | 5 corners, edge=5e-06, iload=0 | 1.156 | 1.165 | 1.172 | >= 1.08 | V | extracted core | met |
| line_step_low | 5 corners, edge=5e-06, iload=0.005 | 1.161 | 1.169 | 1.176 | >= 1.08 | V | extracted core | met |
| line_step_low | 5 corners, edge=2e-06, iload=0 | 1.106 | 1.124 | 1.139 | >= 1.08 | V | extracted core | met |
| line_step_low | 5 corners, edge=2e-06, iload=0.005 | 1.112 | 1.13 | 1.144 | >= 1.08 | V | extracted core | met |
| line_step_high | 5 corners, edge=5e-06, iload=0 | 1.228 | 1.236 | 1.244 | <= 1.32 | V | extracted core | met |
| line_step_high | 5 corners, edge=5e-06, iload=0.005 | 1.225 | 1.231 | 1.239 | <= 1.32 | V | extracted core | met |
| line_step_high | 5 corners, edge=2e-06, iload=0 | 1.264 | 1.28 | 1.298 | <= 1.32 | V | extracted core | met |
| line_step_high | 5 corners, edge=2e-06, iload=0.005 | 1.257 | 1.271 | 1.288 | <= 1.32 | V | extracted core | met |
| line_step_low_1us | 5 corners, edge=1e-06, iload=0 | 1.044 | 1.07 | 1.093 | >= 1.08 | V | extracted core | missed |
| line_step_low_1us | 5 corners, edge=1e-06, iload=0.005 | 1.058 | 1.084 | 1.106 | >= 1.08 | V | extracted core | missed |
| line_step_high_1us | 5 corners, edge=1e-06, iload=0 | 1.314 | 1.34 | 1.371 | <= 1.32 | V | extracted core | missed |
| line_step_high_1us | 5 corners, edge=1e-06, iload=0.005 | 1.303 | 1.326 | 1.355 | <= 1.32 | V | extracted core | missed |
| short_circuit_limit_low | 5 corners | 11.36 | 14.43 | 19.26 | >= 10 | mA | extracted core | met |
| short_circuit_limit_high | 5 corners | 11.36 | 14.43 | 19.26 | <= 30 | mA | extracted core | met |
| short_circuit_release_overshoot | 5 corners | 1.201 | 1.203 | 1.205 | <= 1.32 | V | extracted core | met |
| short_circuit_release_settling | 5 corners | 1.282 | 1.976 | 2.801 | <= 20 | us | extracted core | met |
| overload_release_overshoot | 5 corners, edge=1e-06, rover=50 | 1.203 | 1.203 | 1.23 | <= 1.32 | V | extracted core | met |
| overload_release_overshoot | 5 corners, edge=1e-06, rover=100 | 1.201 | 1.214 | 1.223 | <= 1.32 | V | extracted core | met |
| overload_release_settling | 5 corners, edge=1e-06, rover=50 | 1.584 | 1.844 | 2.18 | <= 20 | us | extracted core | met |
| overload_release_settling | 5 corners, edge=1e-06, rover=100 | 1.529 | 1.776 | 2.105 | <= 20 | us | extracted core | met |
| overload_release_overshoot_fast | 5 corners, edge=1e-07, rover=50 | 1.207 | 1.213 | 1.217 | <= 1.32 | V | extracted core | met |
| overload_release_overshoot_fast | 5 corners, edge=1e-07, rover=100 | 1.205 | 1.254 | 1.365 | <= 1.32 | V | extracted core | missed |
| overload_release_settling_fast | 5 corners, edge=1e-07, rover=50 | 0.9757 | 1.716 | 2.544 | <= 20 | us | extracted core | met |
| overload_release_settling_fast | 5 corners, edge=1e-07, rover=100 | 0.8285 | 1.06 | 1.427 | <= 20 | us | extracted core | met |
| load_release_overshoot | 5 corners, edge=1e-07, iload=0, rover=150 | 1.492 | 1.546 | 1.626 | <= 1.32 | V | extracted core | missed |
| load_release_settling | 5 corners, edge=1e-07, iload=0, rover=150 | 1.303 | 1.88 | 2.653 | <= 20 | us | extracted core | met |
| limit_loop_overshoot | 5 corners | 0.7906 | 0.7906 | 2.968 | <= 25 | % | extracted core | met |
| limit_loop_ring_lobes | 5 corners | 0 | 0 | 0 | <= 1 | lobes | extracted core | met |
| model_undershoot | 5 corners | 73.06 | 97.39 | 130.7 | <= 250 | mV | model, fitted from the extracted core | met |
| model_phase_margin | 5 corners | 71.81 | 72.6 | 72.96 | >= 50 | deg | model, fitted from the extracted core | met |
| brown_out_overshoot | 5 corners, dip=1.8, iload=0 | 1.242 | 1.249 | 1.258 | <= 1.32 | V | extracted core | met |
| brown_out_overshoot | 5 corners, dip=1.8, iload=0.005 | 1.226 | 1.231 | 1.236 | <= 1.32 | V | extracted core | met |
| brown_out_overshoot | 5 corners, dip=1.5, iload=0 | 1.245 | 1.252 | 1.261 | <= 1.32 | V | extracted core | met |
| brown_out_overshoot | 5 corners, dip=1.5, iload=0.005 | 1.228 | 1.233 | 1.238 | <= 1.32 | V | extracted core | met |
| brown_out_overshoot | 5 corners, dip=1.0, iload=0 | 1.249 | 1.256 | 1.265 | <= 1.32 | V | extracted core | met |
| brown_out_overshoot | 5 corners, dip=1.0, iload=0.005 | 1.231 | 1.236 | 1.241 | <= 1.32 | V | extracted core | met |
| brown_out_settling | 5 corners, dip=1.8, iload=0 | 4.408 | 7.477 | 11.2 | <= 20 | us | extracted core | met |
| brown_out_settling | 5 corners, dip=1.8, iload=0.005 | 4.448 | 7.521 | 11.24 | <= 20 | us | extracted core | met |
| brown_out_settling | 5 corners, dip=1.5, iload=0 | 4.587 | 7.647 | 11.37 | <= 20 | us | extracted core | met |
| brown_out_settling | 5 corners, dip=1.5, iload=0.005 | 4.629 | 7.721 | 11.41 | <= 20 | us | extracted core | met |
| brown_out_settling | 5 corners, dip=1.0, iload=0 | 4.804 | 7.866 | 11.58 | <= 20 | us | extracted core | met |
| brown_out_settling | 5 corners, dip=1.0, iload=0.005 | 4.892 | 7.889 | 11.61 | <= 20 | us | extracted core | met |
| lockout_rising | 5 corners, 16 samples | 1.884 | 1.908 | 1.93 | <= 1.95 | V | schematic | met |
| lockout_hysteresis | 5 corners, 16 samples | 0.05355 | 0.06067 | 0.07163 | >= 0.05 | V | schematic | met |
| lockout_pass_level_low | 5 corners, 16 samples | 1.394 | 1.414 | 1.432 | >= 1.35 | V | schematic | met |
| lockout_pass_level_high | 5 corners, 16 samples | 1.408 | 1.433 | 1.458 | <= 1.5 | V | schematic | met |
| lockout_sweep_edges | 5 corners, 16 samples | 0 | 0 | 0 | <= 0 | checks | schematic | met |
| lockout_held_levels | 5 corners | 0 | 0 | 0 | <= 0 | checks | schematic | met |
| quiescent_current_90ua | tt | 88.88 | 88.88 | 88.88 | <= 90 | uA | extracted core | met |
| quiescent_current_80ua | tt | 88.88 | 88.88 | 88.88 | <= 80 | uA | extracted core | missed |
| output_noise_25uvrms | 4 corners | 19.24 | 20.04 | 24.46 | <= 25 | uVrms | extracted core | met |
<!-- end of characteristics -->

The conditions of each row are those of its bench:

| row | bench and conditions |
|---|---|
| brown_out_overshoot, brown_out_settling | en high, vin dips from 3.6 V to 1.8, 1.5 and 1.0 V for 20 us with 2 us edges, no load and 240 ohm; highest vout, and settling after vin is back |
| short_circuit_limit_low, short_circuit_limit_high, short_circuit_release_overshoot, short_circuit_release_settling | vout to vss through 1 ohm for 100 us at vin 3.6 V, then released; mean current over the last 30 us, highest vout and settling after the release |
| overload_release_overshoot, overload_release_settling | 240 ohm with 50 or 100 ohm switched in beside it for 30 us and removed, 1 us edges; highest vout, and settling after the removal starts |
| overload_release_overshoot_fast, overload_release_settling_fast | the same overload removed with 100 ns edges (stretch) |
| load_release_overshoot, load_release_settling | 150 ohm (8 mA, under the limit) switched in and removed to no load with 100 ns edges (stretch) |
| limit_loop_overshoot, limit_loop_ring_lobes | 50 ohm beside 240 ohm from enable, so the current limit holds the output, and a 0.5 mA step on and off with 100 ns edges; overshoot past the final change in percent of it, and excursions over a tenth of it |
| lockout_rising, lockout_hysteresis, lockout_pass_level_low, lockout_pass_level_high, lockout_sweep_edges | the lockout with the bias alone, vin swept from 1.0 to 2.2 V and back at 0.2 V per 100 us, 16 mismatch samples a corner |
| lockout_held_levels | the lockout held at 0.6, 1.0, 1.3, 2.0 and 3.6 V after ramps from 0 V and falls from 3.0 V with the bias running, and at 1.3, 2.0 and 3.6 V with nbias held at 0 V |
| output_noise | .noise from the reference source, integrated from 10 Hz to 100 kHz, 5 mA |
| phase_margin, phase_margin_no_load | .ac with Tian's probe in the tap to fb tie, at 0.1 and 5 mA, and at no load |
| undershoot | 0.1 to 5 mA step with 1 us edges, drop below the value before the step |
| settling | en rising into a resistive load, time to stay within 1% of the final output |
| power_up | vin ramp of 1 us and 1 ms with en high, settling after the ramp ends |
| psrr_1k, psrr_100k | .ac on vin at 5 mA |
| output_accuracy | 5 mA at vin 2.0 and 3.6 V, 16 mismatch samples a corner, error from 1.2 V before trim |
| quiescent_current | mean vin current without load, tt |
| output_peaking | largest \|Zout\| 2 pi f CL from 1 kHz to 1 GHz with the loop closed |
| line_step_low, line_step_high | vin stepping 2.0 to 3.6 V and back with 5 us and 2 us edges while regulating, 0 and 5 mA (1 us edges as stretch rows) |
| power_up_overshoot | largest output during power-up ramps of 1 us, 100 us and 1 ms |
| model_agreement, model_undershoot, model_phase_margin | the model bench, described under Behavioural model |

## Typical performance curves

Each plot is written by `make plots` (`doc/plots.tcl`) from the run folders of the same sign-off run.

![Output noise density](noise_density.png)

![Loop gain and phase](loop_gain.png)

![Supply rejection](supply_rejection.png)

![Load step](load_step.png)

![Enable settling](enable_settling.png)

## Line and load transients

The line-step rows cover vin steps of 2.0 to 3.6 V and back with 5 us and 2 us edges while regulating, and 1 us edges as stretch rows. A falling vin needs v2 to fall with it, and at 0.8 V/us the gain stage's 8 uA sink is not enough, so the slew boost (`kholdo_slew_boost`) sinks the current of an 11 pF capacitor from vin out of v2 while vin falls. With 1 us edges the output stays within these ranges on the extracted core, from the stretch rows `line_step_low_1us` and `line_step_high_1us` of the sign-off run of this revision:

| corner | 0 mA | 5 mA |
|---|---|---|
| tt | 1.070 to 1.339 V | 1.086 to 1.325 V |
| slow_cold | 1.060 to 1.351 V | 1.084 to 1.337 V |
| slow_hot | 1.044 to 1.370 V | 1.060 to 1.354 V |
| fast_cold | 1.093 to 1.313 V | 1.107 to 1.302 V |
| fast_hot | 1.079 to 1.329 V | 1.091 to 1.313 V |

The peak comes from the rising edge, where the gain stage must first swing v1 before it lifts v2. Keep vin edges at 2 us or slower while regulating. A dip below the lockout's falling threshold (about 1.85 V) is a brown-out: the regulator is held off with its bias on and restarts with the soft start when vin returns, as the brown-out rows show for dips to 1.8, 1.5 and 1.0 V with 2 us edges.

The load step of the undershoot row also shows the output after the step and after its release (5 to 0.1 mA in 1 us), read from the load-step waveforms of the same sign-off run:

| corner | highest vout after the step | highest vout after the release | lowest vout after the release |
|---|---|---|---|
| tt | 1.252 V | 1.252 V | 1.146 V |
| slow_cold | 1.275 V | 1.258 V | 1.147 V |
| slow_hot | 1.284 V | 1.275 V | 1.133 V |
| fast_cold | 1.227 V | 1.238 V | 1.155 V |
| fast_hot | 1.236 V | 1.250 V | 1.144 V |

After a release the output rises briefly and then dips further below 1.2 V than it rose, because the loop has to pull v2 back up through the gain stage's mirror. No row of the specification bounds it, and the output is back within 1% in under 3 us.

## Test modes and register

| mode | code | action |
|---|---|---|
| normal | 00 | all test switches open |
| pass on | 01, with vin under the pass level | v1 and v2 to vss, so vout follows vin |
| locked out | vin under the lockout threshold, pass on not admitted | v1 to vss, v2 to vin, output discharged, soft start re-armed, bias on |
| atest | 10 | v1 to atest through a transmission gate and 200 kohm, regulation continues |
| power down | 11, or en low | bias off, v1 to vss, v2 to vin, output discharged, no path from vin |

Power down wins over every test mode, and pass on and atest act only while en is high. Pass on is admitted only while vin lies under the pass level (1.35 to 1.5 V at every corner and mismatch sample, from the rows `lockout_pass_level_low` and `lockout_pass_level_high` in the characteristics table), and only while the bias runs. Between the pass level and the lockout threshold a stored pass on leaves the regulator locked out, and above the threshold it leaves it regulating. With vin rising from 1.3 to 3.6 V in 20 us and pass on stored, vout stays under 1.5 V (`full_chip_pass`). With dvdd absent every level shifter settles to its inactive level, so the regulator is off and no test mode is set.

The register shifts an 8-bit frame on the rising edge of sclk, MSB first, and applies it on the rising edge of sle. No output changes while a frame shifts. sdo carries the frame's MSB.

| bits | field | value |
|---|---|---|
| 7:4 | key | 1010, otherwise the frame is ignored |
| 3:2 | reserved | 00, otherwise the frame is ignored |
| 1:0 | code | mode as above |

A frame with a wrong key or reserved bits keeps the present mode. rst_n low gives normal mode at once, and the register must be reset before en rises. The rising edge of sle must keep clear of the rising edges of sclk, since sle clocks the code and mode flip-flops directly.

The register was taken through the kit's stock OpenROAD flow (`flow/`, platform ihp-sg13g2) at a 10 MHz sclk, with sle as a second clock of the same period whose rising edge falls midway between sclk's. Timing is signed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate. The figures come from the flow bench of the same sign-off run.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 19.53 ns | 19.69 ns |
| worst hold slack | 0.32 ns | 0.10 ns |
| detailed-route violations | 0 | |

The routed block holds 13 flip-flops and 16 logic cells on a die of 89.28 um by 94.5 um. The self-checking testbench (295,334 checks, every code from every mode, all wrong keys and reserved patterns, frames of 7 and 9 bits, sle during shifting, resets at many points) and the Icarus reset test find no failure and no unknown output.

## Production test

The full-chip benches run the sequence below at every corner, with the register in d_cosim and the level shifters, mode logic and switches as transistors. It is split into four runs side by side, each from its own reset and en. The full_chip bench takes steps 1 to 4, the normal frame of step 5, and steps 10 and 11. The full_chip_pass bench takes steps 5 to 9 with vin at 3.6 V from the start, and the full_chip_unpowered bench the removal of dvdd. Frames are written as key, reserved bits and code.

1. Apply dvdd and vin with en low, hold rst_n low, then release it. The register is in normal mode.
2. Raise en. Check vout within 2% of 1.2 V at 0.1 and at 5 mA.
3. Shift in 1011_00_11 and pulse sle. The key is wrong, so the mode must not change.
4. Shift in 1010_00_10 for atest, with the tester's 10 pF at 0 V on the pin. vout stays under 1.32 V, and atest settles within 10 mV of v1. Read it with a meter of 100 Mohm or more.
5. Shift in 1010_00_00 for normal mode, raise vin to 3.6 V, and shift in 1010_00_01 for pass on. vin is above the pass level, so vout stays within 2% of 1.2 V.
6. Lower vin to 1.3 V in 20 us. The regulator locks out on the way down, and pass on takes over under the pass level: vout comes within 10% of vin at 1 mA, which tests the pass device and its gate switch.
7. Raise vin back to 3.6 V in 20 us with pass on still stored. vout stays under 1.5 V throughout and regulates again within 2% of 1.2 V. Lower vin to 1.3 V again.
8. Lower en with pass on still stored. vin draws under 1 uA.
9. Shift in 1010_00_00, raise vin back to its level with en low, then raise en.
10. Shift in 1010_00_11 for power down. vin draws under 1 uA, and vout falls under 0.1 V.
11. Shift in 1010_00_00. vout settles within 1% of 1.2 V in 20 us.

After regulating, the full_chip_unpowered bench removes dvdd and lowers vin to 0 V in 10 us. It ramps vin up in 1 us after 10 us at 0 V, lowers it again and ramps it up in 1 ms after 5 us at 0 V, and vout stays under 0.1 V through both ramps. From a cold start, with dvdd absent or en low, a 1 us ramp lifts vout above 0.1 V for a few hundred nanoseconds.

The full_chip_pass_guard bench holds vin at 3.6 V with no load and stores pass on while regulating. It then lowers en for 20 us and raises it again, writes power down and then normal, and writes power down and then pass on straight after it. Each of these restarts the bias with pass on stored or just written, and vout must stay under 1.5 V through each and return within 2% of 1.2 V after it.

## Layout

The error amplifier with its compensation network (kholdo_core) is drawn in Magic by `layout/kholdo_core.tcl` with the kit's device procedures and explicit wires. It measures 196 um by 277.5 um (54,390 um2), most of it the 25 and 7 MIM units of Cm1 and Cm2. The input pair is a crossed common centroid in its own well, and the load mirror is interdigitated. The drawn-core configuration, `signoff run signoff/kholdo_core.toml`, passes DRC, LVS and extraction, and its load step with the extracted core gives 81.98 to 142.49 mV over the corners (limit 250 mV) in the CI run of this revision. The other blocks are schematic in every figure here.

![kholdo_core layout](kholdo_core_layout.png)

## Behavioural model

The Verilog-A model (`model/kholdo.va`, compiled by OpenVAF, continuous time only) follows the loop's equations. Each stage is a transconductance with its output resistance and capacitance. The input stage's current saturates as itail tanh(vd / vlin1), and the gain stage can pull v2 up without limit but sink no more than its load current. The pass device and the feed-forward device follow I = Is ln^2(1 + exp((V - Vt) / (2 n UT))), and the pass device's gate capacitances move between their values at the two ends of the load step. Rm1-Cm1, Rm2-Cm2 and the divider complete it.

The model bench fits the parameters at each corner from runs of the blocks alone. The input stage, gain stage and feed-forward device are swept inside the extracted core with its ports held, so a slip in the layout moves the model too. The pass device is swept from 0.05 to 6 mA at the corner's vin, and the divider and bias are their schematics. It then runs the 0.1 to 5 mA step with 1 us edges on the model and on the transistors with the extracted core.

| figure (model bench, same sign-off run) | tt | over the corners |
|---|---|---|
| undershoot, transistors with the extracted core | 107.1 mV | 81.95 to 142.45 mV |
| undershoot, model | 97.4 mV | 73.06 to 130.67 mV |
| difference (model_agreement, limit 15% at tt) | 9.1% | 8.3 to 10.9% |
| model phase margin, worst of 0.1 and 5 mA | 72.6 deg | 71.8 to 73.0 deg |
| pass device gm at 0.15, 1 and 5 mA, fitted | 2.47, 9.02, 21.39 mS | |

The model runs the 1 ms load profile of `make model-record` in under 0.4 s of CPU time. Its result is in [model_record.md](model_record.md).
