# KHOLDO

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
  └── soft start (at enable and on fast vin ramps)     └── discharge (power down)

 bias (beta multiplier, start-up, power down) ──► every stage
 en, pass_on, atest_on, power_down ──► level shifters ──► mode logic ──► test switches
 kholdo_test_register (dvdd) ──► pass_on, atest_on, power_down
```

The divider's midpoint comes out on `tap` and the amplifier's input is `fb`, which the integrator ties at the macro edge. The loop bench puts its probe in that tie.

## Results

Every row of the specification, and the project's own rows from output_peaking down, from the CI run of the drawn core's change: `.ci/run` on a clean clone, which runs `signoff run signoff/kholdo.toml` and `signoff run signoff/kholdo_core.toml`. The first ended SIGNOFF OPEN (the model and logic rows are not built), the second SIGNOFF PASS. In the regulator's rows kholdo_core is its extracted layout (capacitance only) and every other block is its leaf schematic with the kit's junction areas and estimated wire loads. Signoff's own table marks those rows "met on the schematic" because the other blocks are schematic. The extracted core in them was read in the run folders' netlists. The compensation bench simulates the core's leaves alone, so its rows are the schematic's. The model has not been written.

| row | limit | tt | worst corner | netlist | status |
|---|---|---|---|---|---|
| full_chip_typical | 0 checks | 0 | | extracted core | met |
| full_chip | 0 checks | 0 | 0 | extracted core | met |
| output_noise, 10 Hz to 100 kHz, 5 mA | 60 uVrms | 19.5 uVrms | 23.9 uVrms | extracted core | met |
| output_noise_stretch | 40 uVrms | 19.5 uVrms | 23.9 uVrms | extracted core | met (stretch) |
| phase_margin, 0.1 and 5 mA | 50 deg or more | 71.6 / 72.8 deg | 70.6 deg | extracted core | met |
| phase_margin_no_load | 50 deg or more | 69.1 deg | 68.1 deg | extracted core | met |
| undershoot, 0.1 to 5 mA in 1 us | 250 mV | 103.7 mV | 138.1 mV | extracted core | met |
| undershoot_extracted_core (drawn-core configuration) | 250 mV | 103.7 mV | 138.1 mV | extracted core, DRC and LVS clean | met |
| settling after enable, 0.1 and 5 mA | 20 us | 8.2 / 8.2 us | 9.0 us | extracted core | met |
| power_up, 1 us and 1 ms ramps | 20 us | 7.5 / 0.0 us | 8.1 us | extracted core | met |
| psrr_1k, 5 mA | 45 dB or more | 99.5 dB | 93.2 dB | extracted core | met |
| psrr_100k, 5 mA | 25 dB or more | 32.7 dB | 28.1 dB | extracted core | met |
| output_accuracy, 16 mismatch samples, vin 2.0 and 3.6 V | 2 % | 0.178 % (worst sample) | 0.182 % | extracted core | met |
| quiescent_current | 100 uA | 96.0 uA | | extracted core | met |
| model_agreement | 15 % | | | | pending: no model yet |
| logic_bench, logic_reset | 0 | | | | pending: no bench yet |
| logic_setup_slack, logic_hold_slack, logic_route | 0 ns, 0 | | | | pending: no flow yet |
| output_peaking, 0, 0.1 and 5 mA | 1.3 | 1.02 / 1.00 / 1.12 | 1.25 | extracted core | met |
| compensation_phase_agreement | 10 deg | 0.95 deg | 1.17 deg | core leaves, schematic | met, model against schematic |
| compensation_ugf_agreement | 20 % | 0.28 % | 0.34 % | core leaves, schematic | met, model against schematic |
| compensation_damping | 0.5 or more | 0.58 | 0.57 | core leaves, schematic | met, model of the schematic |
| full_chip_low_dvdd_high_vin (slow_cold, vin 3.6 V) | 0 checks | | 0 | extracted core | met |
| power_up_overshoot | 1.32 V | 1.206 / 1.237 V | 1.250 V | extracted core | met |
| line_step_low, 0 and 5 mA | 1.08 V or more | 1.158 / 1.165 V | 1.146 V | extracted core | met |
| line_step_high, 0 and 5 mA | 1.32 V | 1.244 / 1.238 V | 1.256 V | extracted core | met |
| register_cosim | 0 checks | 0 | 0 | RTL in d_cosim | met |
| level_shifter, also at slow_cold with vin 3.6 V | 0 checks | 0 | 0 | schematic | met |
| mode_logic, test_switches | 0 checks | 0 | 0 | schematic | met |

The worst corner is taken over the five corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) that each row runs at. The drawn core is 196 um by 277.5 um (54,390 um2). Its DRC, LVS and extraction pass in the drawn-core configuration, and our own rule script finds no LU.b or wide-metal spacing violation on its GDS. Both planted faults of this stage are caught: the soft start's timing capacitor tied straight to vin fails `line_step_low`, and Cm2 wired to v1 in the layout script fails LVS. The crossings of the ranges that no corner covers are in `doc/crossings.md`, all met. What is not built or not met yet is listed in `signoff/pending`, which CI prints.

## Building and testing

We need the `signoff` command, the project's sign-off, which is installed on the machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. The build also needs ngspice 45, xschem, Magic, Netgen, KLayout (with its Python module under `$PYTHON_EXE`), Icarus Verilog (iverilog and vvp), Tcl 8.6 with tcllib, and the ihp-sg13g2 kit under `$PDK_ROOT`.

```
make            # leaf netlists, the drawn core's GDS and LVS netlist, the register for d_cosim, the full-chip stimulus
make test       # tcltest tests, the own layout-rule script on the core, then signoff run on every configuration in signoff/
make crossings  # outside CI: the shortest benches at the crossings of the ranges, table in doc/crossings_runs.md
make layout-plot  # the layout picture in doc/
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

Pass on puts vin on vout, so it is entered only with vin lowered to 1.3 V in production test.

## Design

- The leaf cells are xschem schematics in `schematic/`. The level shifter, mode logic and test switches are typed out by the scripts in `schematic/generate/`, and the others are edited as schematics. `spice/kholdo_core.spice` (error amplifier and compensation) and `spice/kholdo.spice` (the whole analog part) are hand-written SPICE above them.
- The compensation network was found by a sweep of the loop bench, since the no-load placement of the pole-zero script asks for a Cm2 that breaks the undershoot row. The script checks the chosen network at every corner (see `doc/compensation.md`).
- A soft start, added after the first circuit overshot at enable, injects a decaying current into tap at enable and on a fast vin ramp. An arming latch lets the vin ramp start it only until regulation is first reached after power-up or power down, so a vin step while regulating leaves it alone. An output discharge switch holds vout low in power down.
- kholdo_core is drawn by `layout/kholdo_core.tcl` in Magic with the kit's device procedures and explicit wires (196 um by 277.5 um, 92 devices with dummies), and every row of `signoff/kholdo.toml` simulates its extracted netlist. The input pair is a crossed common centroid in its own well, the load mirror is interdigitated, and Cm1 and Cm2 are 25 and 7 MIM units of 30 um with the bottom plate on vout. `signoff/kholdo_core.toml` signs the drawn core off on its own (DRC, LVS, extraction and the undershoot row). Our own script in `rules/` measures LU.b and the wide-metal spacing rules on the GDS.

![kholdo_core layout](doc/kholdo_core_layout.png)
- The crossover is 0.3 to 0.6 MHz rather than the 1 to 2 MHz first planned. The faults found on the way are in `doc/failures.md`, and the review of the plan in `doc/design_review.rst`.
- Every simulation runs with 100 source steps, 300 operating-point iterations and a 1 Tohm shunt on every node, and the benches that start from an operating point give ngspice a node set of the regulating state. Without these some operating points fell back to ngspice's transient search. Every bench now refuses a run whose log shows that fallback, and the noise, supply-rejection and quiescent benches refuse a figure unless vout lies within 2% of 1.2 V.

## Repository

| folder | contents |
|---|---|
| schematic/ | xschem leaf cells, and the scripts that type out three of them |
| spice/ | hand-written SPICE levels above the leaves |
| benches/ | ngspice decks, the frame that every regulator deck includes (`frame.inc`), their Tcl measurements (`measure.tcl`, `post.tcl`) and the full-chip stimulus script |
| benches/blocks/ | block benches of the level shifter, mode logic and test switches |
| rtl/ | the test register in SystemVerilog |
| design/ | the pole-zero script, the compensation bench, and the crossings configuration with its table script |
| layout/ | the Magic script of the drawn core, its EXTBlock fix-up and the layout picture script |
| rules/ | our own measurement of LU.b and the wide-metal spacing rules |
| signoff/ | the two sign-off configurations (the whole regulator, and the drawn core alone), their locked limits and the pending list |
| tests/ | tcltest tests, `tests/cases/` for inputs written here, `tests/faults/` for planted faults |
| doc/ | design review, failure notes, compensation notes, crossings, layout picture |
