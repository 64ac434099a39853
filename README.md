# KHOLDO

KHOLDO is a 1.2 V capless low-noise LDO on IHP SG13G2. Its datasheet is [doc/datasheet.md](doc/datasheet.md).

## Results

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

The table comes from `signoff run signoff/kholdo.toml` on this revision, which ends with SIGNOFF PASS, and is written into this file and the datasheet by `make datasheet`. Minimum and maximum are over the corners that each row runs at, and typical is tt. The simulated column is read from each run folder's netlist: "extracted core" means that kholdo_core was its extracted layout (capacitance only) and every other block its leaf schematic with the kit's junction areas and estimated wire loads, and "schematic" that no block was extracted. Signoff's own table marks the regulator's rows "met on the schematic" because the other blocks are schematic. The model rows compare the Verilog-A model, fitted from the extracted core with its ports held, with the transistors.

The drawn core's own configuration, `signoff run signoff/kholdo_core.toml`, also ends with SIGNOFF PASS: DRC, LVS, extraction and its load step (81.98 to 142.49 mV). Both verdicts and every figure in the table come from one `.ci/run` of this revision on a fresh clone with an empty HOME, which also passed 477 tcltests and took 11 min 19 s on 8 cores, more than the 10 minutes set for it (see `signoff/pending`). Stretch rows are printed and gate nothing. Those missed in that run are the 80 uA current (88.88 uA), the 1 us line edges (1.044 to 1.371 V), the overload removed in 100 ns (up to 1.365 V) and the 8 mA load removed in 100 ns (1.492 to 1.626 V). What is not built yet is listed in `signoff/pending`, which CI prints: the drawn blocks other than the core and their configuration, the macro, the model's noise and supply views and the datasheet's user parameters.

The six planted faults, each a patch that the fault run applies to a copy, are caught in that run:

| fault | slip | caught by |
|---|---|---|
| `soft_start_cap_to_vin` | the soft start's timing capacitor tied straight to vin | `line_step_low` |
| `bias_resistor_doubled` | the bias resistor drawn twice as long, so the current limit falls under 5 mA | `undershoot` |
| `divider_lockout_units` | the feedback divider drawn with the lockout's rhigh unit, so the tap's pole comes down near the crossover | `model_phase_margin` |
| `cm2_to_v1_layout` | Cm2 dropped onto the v1 track in the core's layout script | LVS of the drawn core |
| `key_bit_flipped` | a key bit flipped in the register | `logic_bench` |
| `mode_code_not_reset` | the register's mode code left out of reset | `logic_reset` |

Quiescent current by block at tt, from the quiescent bench of the same run (extracted core, the other blocks as schematics):

| block | current |
|---|---|
| pass device into vout (divider and feed-forward) | 49.42 uA |
| core (input tail, gain stage) | 32.59 uA |
| bias | 4.20 uA |
| lockout | 1.76 uA |
| sense finger and current limit | 0.67 uA |
| v1 floor, slew boost and the other blocks | 0.25 uA |
| total | 88.88 uA |

## Design

KHOLDO is a capless low-noise LDO on IHP SG13G2 for the biopotential front end of a wrist-worn monitor. It makes 1.2 V, twice a 0.6 V reference, from a 2.0 to 3.6 V input over -20 to 85 C, for loads of 0 to 5 mA with 100 pF on chip. Every analog device is an sg13_hv device. The loop has three gain stages with the pass PMOS as the third, and is stabilised by two series Rm-Cm branches from the output and a feed-forward transconductor, after "A Low-voltage and Stable Phase Compensation Technique to realize an 99 dB, 650 MHz and 1.8 V Three-stage Amplifier" (sections II and IV). A serial test register selects normal mode, pass device fully on, the first-stage node on the analog test pin, and power down.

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

The divider's midpoint comes out on `tap` and the amplifier's input is `fb`, which the integrator ties at the macro edge. The loop bench puts its probe in that tie.

## Building and testing

We need the `signoff` command, the project's sign-off, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The build also needs ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module under `$PYTHON_EXE`), OpenVAF, Icarus Verilog (iverilog and vvp), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, gnuplot, Tcl 8.6 with tcllib, and the ihp-sg13g2 kit under `$PDK_ROOT`.

```
make               # leaf netlists, the drawn core's GDS and LVS netlist, the compiled model, the register for d_cosim, the full-chip stimuli
make test          # tcltest tests, the own layout-rule script on the core, then signoff run on every configuration in signoff/
make datasheet     # after make test: the characteristics tables of the datasheet and this README, and the plots
make model-record  # outside CI: a 1 ms load profile on the model, recorded in doc/model_record.md
make crossings     # outside CI: the shortest benches at the crossings of the ranges, table in doc/crossings_runs.md
make flow          # the register through the stock OpenROAD flow alone, as the flow bench runs it
make schematics    # the three typed-out schematics from their generators
make layout-plot   # the layout picture in doc/
```

`.ci/run` installs the Debian packages it uses, builds everything from source and runs `make test`.

## Ports

| port | direction | range | use |
|---|---|---|---|
| vin | supply | 2.0 to 3.6 V | regulator input |
| vss | ground | 0 V | ground and substrate |
| vout | output | 1.2 V, 0 to 5 mA | regulated output |
| tap | output | 0.6 V | divider midpoint, tied to fb |
| fb | input | 0.6 V | error amplifier input |
| vref | input | 0.6 V | reference, taken as noiseless |
| atest | analog output | 0 to vin | v1 through 200 kohm in atest mode |
| dvdd | supply | 1.08 to 1.32 V | register and level-shifter inputs |
| en | input, dvdd | 0 or dvdd | regulator on when high |
| pass_on, atest_on, power_down | inputs, dvdd | 0 or dvdd | one-hot test modes from the register |

Pass on puts vin on vout, so the mode logic admits it only while vin is under the pass level of about 1.4 V, and production test lowers vin to 1.3 V to enter it.

## Design notes

- The leaf cells are xschem schematics in `schematic/`. The level shifter, mode logic and test switches are typed out by the scripts in `schematic/generate/`, and the others are edited as schematics. `spice/kholdo_core.spice` (error amplifier and compensation) and `spice/kholdo.spice` (the whole analog part) are hand-written SPICE above them.
- The compensation network was found by a sweep of the loop bench, since the no-load placement of the pole-zero script asks for a Cm2 that breaks the undershoot row. The script checks the chosen network at every corner (see `doc/compensation.md`).
- A soft start, added after the first circuit overshot at enable, injects a decaying current into tap at enable and on a fast vin ramp. An arming latch lets the vin ramp start it only until regulation is first reached after power-up or power down, so a vin step while regulating leaves it alone. An output discharge switch holds vout low in power down.
- The under-voltage lockout (`kholdo_uvlo`) compares an rhigh divider of vin with vref in two NMOS-input comparators. Below about 1.91 V rising and 1.85 V falling it puts the switches and the soft start in their power-down state with the bias left on, so every return of vin is the enable start. Its second detector admits pass on only under about 1.4 V. Each output reads its own safe state whenever its comparator has no current, which is the case below about 1 V, in power down and while the bias restarts: low_vin reads vin low, and under_pass reads above the pass level, pulled there by a PMOS to vin whose gate is nbias, so pass on waits for the bias. That pull-up is strong while the bias starts, which also keeps pass on out while vin returns fast with pass on stored, and nearly off at the pass level once the bias runs.
- The current limit (`kholdo_current_limit`) mirrors a sense finger of the pass device (1:80) against a bias copy and lifts v2 with the excess, at 11.4 to 19.3 mA. When a short opens, Cm1 and Cm2 carry the output's jump onto v1 and v2, so the output returns to 1.2 V without overshoot.
- The v1 floor (`kholdo_v1_floor`) keeps the first stage from winding up while the current limit holds the output. An NMOS follower holds v1 0.06 to 0.12 V under its working level, with its gate set by a diode stack of one follower finger on a replica of the gain-stage input, so the floor follows the gain stage over the corners. The follower's drain is fed by a mirror of the current limit's excess, so the floor draws nothing until the limit acts, and it is turned off while v1_low ties v1 to vss. Its replica stack draws 0.2 uA from a tenth of a bias unit. With v1 at the floor the gain stage still sources some current onto v2, which lowers the current limit by about 9%.
- The slew boost (`kholdo_slew_boost`) pulls v2 down while vin falls, so the pass device's gate follows an edge of 2 us, which the gain stage's 8 uA sink alone cannot do. An 11 pF capacitor from vin drives the source of a common-gate NMOS on v2. Its gate sits on a replica diode stack fed with about 10 nA, so it rests at about 40 nA, which a PMOS copy returns to v2, and conducts as soon as vin starts to fall. A diode on the coupled node takes the capacitor's current while vin rises and returns the node to rest, and a switch holds it at vss in power down. The block adds about 0.1 uA to the quiescent current at tt.
- The mode logic drives two signals: off takes the bias down (en low or power down), and hold, which also follows the lockout, drives the switches' v2-to-vin device, v1 to vss and the soft start.
- kholdo_core is drawn by `layout/kholdo_core.tcl` in Magic with the kit's device procedures and explicit wires (196 um by 277.5 um), and every row of `signoff/kholdo.toml` simulates its extracted netlist. The input pair is a crossed common centroid in its own well, the load mirror is interdigitated, and Cm1 and Cm2 are 25 and 7 MIM units of 30 um with the bottom plate on vout. `signoff/kholdo_core.toml` signs the drawn core off on its own (DRC, LVS, extraction and the undershoot row). Our own script in `rules/` measures LU.b and the wide-metal spacing rules on the GDS.

![kholdo_core layout](doc/kholdo_core_layout.png)
- The Verilog-A model in `model/` is fitted at each corner by the model bench from runs of the blocks alone: the input stage, gain stage and feed-forward device inside the extracted core with its ports held, the pass device from 0.05 to 6 mA at the corner's vin, the divider and the compensation branches by small-signal runs. It then runs the load step against the transistors with the extracted core. `make model-record` runs a 1 ms load profile on it (`doc/model_record.md`).
- The test register has a self-checking testbench and a reset test in `verify/`, run in Icarus by the logic bench, and goes through the kit's stock OpenROAD flow by `flow/flow.tcl`, which times the routed block at the slow and fast corners one at a time.
- The crossover is 0.3 to 0.6 MHz rather than the 1 to 2 MHz first planned. The faults found on the way are in `doc/failures.md`, and the review of the plan in `doc/design_review.rst`.
- Every simulation runs with 100 source steps, 300 operating-point iterations, a 1 Tohm shunt on every node, a charge tolerance of 1e-16 C and an absolute current tolerance of 1e-14 A, and the benches that start from an operating point give ngspice a node set of the regulating state. Without these some operating points fell back to ngspice's transient search. Every bench now refuses a run whose log shows that fallback, and the noise, supply-rejection and quiescent benches refuse a figure unless vout lies within 2% of 1.2 V.

## Repository

| folder | contents |
|---|---|
| schematic/ | xschem leaf cells, and the scripts that type out three of them |
| spice/ | hand-written SPICE levels above the leaves |
| benches/ | ngspice decks, the frame that every regulator deck includes (`frame.inc`), their post-processing (`post.tcl`) and the script that types out the full-chip stimuli |
| tcl/ | the shared Tcl library: measurements and number readers (`measure.tcl`) and the command benches' simulator helpers (`command.tcl`) |
| benches/blocks/ | block benches of the level shifter, mode logic and test switches |
| rtl/ | the test register in SystemVerilog |
| verify/ | the register's self-checking testbench, its reset test and the logic bench script |
| flow/ | the stock OpenROAD flow's configuration for the register, its constraints and the flow bench script |
| model/ | the Verilog-A model, its fitting code and bench, and the long-record deck and script |
| design/ | the pole-zero script, the compensation bench, and the crossings configuration with its table script |
| layout/ | the Magic script of the drawn core, its EXTBlock fix-up and the layout picture script |
| rules/ | our own measurement of LU.b and the wide-metal spacing rules |
| signoff/ | the two sign-off configurations (the whole regulator, and the drawn core alone), their locked limits and the pending list |
| tests/ | tcltest tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| doc/ | datasheet with its plots and table script, design review, failure notes, compensation notes, crossings, the model's long record |
