# Pole-zero compensation script

The error amplifier has three gain stages, and the pass PMOS is the third. It is stabilised with two series Rm-Cm branches from the output and a feed-forward transconductor from the first-stage output, as in "A Low-voltage and Stable Phase Compensation Technique to realize an 99 dB, 650 MHz and 1.8 V Three-stage Amplifier" (sections II and IV). `design/compensation.tcl` places the poles and zeros of that network from a small-signal model, and checks the model against an .ac loop result of the transistor circuit. It is plain Tcl 8.6 with tcllib.

## Model

We use the paper's figure-2 circuit with the stray capacitance at every stage output, and add the pass device's gate-drain capacitance and the feedback-node pole:

- v1 gets gm1 vin and has Ro1 and Co1 to ground, with Rm1 in series with Cm1 to vout.
- v2 gets +gm2 v1 (the second stage does not invert) and has Ro2 and Co2 to ground, with Rm2 in series with Cm2 to vout and Cgd to vout.
- vout gets -gmL v2 and -gmf v1 and has RL and CL to ground. The feed-forward path has the same sign as the gm2 gmL path.
- The divider feeds back beta(s) = beta0 / (1 + s Rfb Cfb), with beta0 = 0.5 and Rfb = R1 || R2 = 18 kohm.

The amplifier inverts, so Av(0) is negative. We define the loop gain as T = -beta Av. It is positive at DC, like the return ratio that a Tian probe measures in a negative-feedback loop, and the phase margin is 180 degrees plus the phase of T where |T| = 1. The .ac file must use the same sign.

## Two forms of the transfer function

The checked equation 1 (`compensation::equation1`) is the closed-form solution of the three node equations of the figure-2 circuit (Cgd and Cfb at zero). It keeps every term, so no gm Ro >> 1 approximation is made. The printed equation keeps only the leading terms for gm Ro >> 1 and first order in Co1 and Co2, and the stored text has two conversion errors. Against the leading terms of the checked form:

| coefficient | printed | checked form |
|---|---|---|
| s numerator | Cm1 Rm1 + Cm2 (Rm2 + (gmf - gm2) / (gm2 gmL)) | adds Co2 gmf / (gm2 gmL), the feed-forward zero of Co2 |
| s2 numerator | Cm1 Cm2 (Rm1 Rm2 + Rm1 (gmf - gm2)^-1 / (gm2 gmL)) | Cm1 Cm2 (Rm1 Rm2 + (Rm1 (gmf - gm2) - 1) / (gm2 gmL)) plus Co2 (gmf (Rm1 Cm1 + Rm2 Cm2) - Cm1) / (gm2 gmL) |
| a | repeats Co2 | Co1 Co2 |
| b | Cm1 Cm2 CL (Co1 Rm1 + Co2 Rm2) | adds Cm1 Cm2 Co1 Co2 (Rm1 + Rm2) and Co1 Co2 CL (Rm1 Cm1 + Rm2 Cm2) |
| c | Cm1 Cm2 (CL + Co1 gmL Rm1 + Co2 (1 + gmf Rm2)) | adds Cm1 Cm2 Co1, Cm1 Co2 (Co1 + CL), Cm2 Co1 (Co2 + CL) and Co1 Co2 CL |
| d | Cm1 Cm2 (gm2 gmL Rm2 + gmL + gmf - gm2) | adds Cm1 Co2 gmf and Cm2 Co1 gmL |

The b, c and d rows are in units of Ro1 Ro2 RL. The s3 numerator term and e agree. The printed s2 term is in ohm4 beside Rm1 Rm2 in ohm2, so "^-1" is read as the "- 1" that the derivation gives.

The nodal form solves the v1, v2, vout admittance matrix at complex s, with Cgd and beta(s), and gives Av and T directly. For poles and zeros the script also builds the same circuit as exact polynomials, with a midpoint node in each Rm-Cm branch, so that every matrix entry is G + sC. Roots come from an Aberth iteration on the frequency-scaled polynomial. The closed-loop poles are the roots of the numerator of 1 + T. The damping of a complex pair is -Re(p) / |p|, and `damping_min` is the lowest over every pair, or 1.0 when there is none.

Margins come from a log grid from 1 mHz to 1 THz at 100 points a decade, refined by bisection. The phase margin is the worst over every crossing of |T| = 1, and the unity-gain frequency is the last crossing. The gain margin is taken at the phase crossovers above it.

## Zero placement

`compensation::place` follows the paper's section II at no load, where gmL is lowest:

1. Cm1 = beta0 gm1 / (2 pi f) sets the target unity-gain frequency f.
2. Rm2 keeps the third and fourth poles real, (Co2 + CL + Co2 gmf Rm2)^2 >= 4 CL Co2 Rm2 G with G = gmf + gmL - gm2 + gm2 gmL Rm2. For a large CL this is CL >= 4 Co2 Rm2 G. Rm2 is half the largest value that meets it, taken over the no-load file and every bound file given. The 5 mA case has the largest gmL, so it must be given as a bound.
3. Rm1 and Cm2 make the second-order zero polynomial equal to the product of the second pole and the slower of the two real poles, which cancels both.

Co1 and Cgd are left out of the placement. The nodal form of the placed network shows what they cost, and so does the .ac comparison.

## Paper case

The paper's element values (section IV) are typed into `tests/cases/paper_section4.params`, with beta0 = 1 because the paper's amplifier is measured open loop. `tests/cases/paper_no_stray.params` has Co1 = Co2 = 0, which is the earlier model without stray capacitance. The model figures below come from `tclsh design/compensation.tcl report tests/cases/paper_section4.params tests/cases/paper_no_stray.params`, and the printed-form figures from test equation-6 of `tclsh tests/all.tcl`.

| case | DC gain | unity-gain frequency | phase margin |
|---|---|---|---|
| paper, model without stray capacitance | 99 dB | 660 MHz | 89 degrees |
| paper, model with stray capacitance | 99 dB | 670 MHz | 67 degrees |
| paper, SPICE of the transistor circuit | 99 dB | 657 MHz | 54 degrees |
| nodal form, without stray capacitance | 99.46 dB | 656 MHz | 71.5 degrees |
| nodal form, with stray capacitance | 99.46 dB | 612 MHz | 52.1 degrees |
| printed equation 1, without stray capacitance | | | 86 degrees |
| printed equation 1, with stray capacitance | | | 68 degrees |

The paper's model margins do not follow from its own element values. The checked equation 1 and the nodal form agree within 0.1 dB and 0.5 degrees from 1 Hz to 10 GHz (tests equation-2 and equation-3), and give 52 and 71.5 degrees. The printed equation, with Co1 Co2 in a and the s2 term read as Rm1 (gmf - gm2) / (gm2 gmL), gives 68 and 86 degrees. This is close to the paper's 67 and 89, which suggests that the paper's model margins come from its truncated form. The tests assert the computed values. The nodal form with stray capacitance lands near the paper's SPICE result, and its closed-loop poles include a pair with a damping of 0.46.

With the paper's values, `tclsh design/compensation.tcl place tests/cases/paper_section4.params 678meg -rm2 200` gives Rm1 = 183 ohm and Cm2 = 0.47 pF, where the paper has 120 ohm and 0.5 pF. The nodal form gives 57.2 degrees for the placed network and 52.1 degrees for the paper's. These are model figures only.

## Use

| command | prints |
|---|---|
| `tclsh design/compensation.tcl report PARAMS...` | for each file: `dc_gain_db`, `ugf_hz`, `phase_margin_deg`, `gain_margin_db`, `phase_crossover_hz`, `damping_min`, then loop poles, loop zeros and closed-loop poles in Hz with the damping of each pair |
| `tclsh design/compensation.tcl compare PARAMS ACFILE` | `pm_difference_deg`, `ugf_difference_pct`, `damping_min`, `pm_script_deg`, `pm_ac_deg`, `ugf_script_hz`, `ugf_ac_hz` |
| `tclsh design/compensation.tcl place PARAMS TARGET_UGF_HZ [-rm2 OHMS] [-fraction F] [BOUND_PARAMS...]` | Rm1, Cm1, Rm2, Cm2, the Rm2 bound, the second to fourth poles, and the nodal margin of the placed network |

Every command exits non-zero on any error. A parameter file has one `name value` pair a line and `#` comments. Every one of gm1 gm2 gmL gmf Ro1 Ro2 RL Co1 Co2 CL Cgd Cfb Rfb beta0 Rm1 Cm1 Rm2 Cm2 must be given exactly once, in SI units with an optional suffix (f p n u m k meg g). Upper-case M is refused to avoid reading mega as milli. An .ac file has the columns `frequency_hz real imag` of T in the convention above, at least 20 points with increasing frequency. Its phase is unwrapped from the first point, and the crossing is interpolated in log frequency.

The compensation bench is to hold `pm_difference_deg` within 10 degrees and `ugf_difference_pct` within 20%.

## Use in KHOLDO

The compensation bench (`design/compensation_bench.tcl`, bench `compensation` of `signoff/kholdo.toml`) takes the model's values from the transistors at each corner and at 0, 0.1 and 5 mA. It finds the operating point of the whole regulator, then holds v1, v2, vout and fb at that point with sources and drives each in turn, so that the admittances at 10 Hz give the transconductances and resistances and those at 100 kHz the capacitances. The compensation network is measured alone at 1 MHz. It then runs the loop bench's .ac and compares the two.

The no-load placement at tt (`tclsh design/compensation.tcl place load_0.params 430k load_5e-3.params` on the files of that bench) asks for Rm1 = 17.9 kohm, Cm1 = 33 pF, Rm2 = 0.39 kohm and Cm2 = 37 pF, with 86 to 91 degrees of margin in the model. With these values substituted in the transistor circuit the loop bench gave 86 to 89 degrees at tt, but the load step gave 301 mV of undershoot at slow_hot, over the 250 mV limit, because the inner loop's output inductance grows with Cm2 + Co2. These two runs were made with a scratch copy of the network and are not kept. The circuit therefore uses Cm1 = 34 pF, Rm1 = 0.84 kohm, Cm2 = 9.6 pF and Rm2 = 1.1 kohm, found by a sweep of the loop bench, and the model is used to check that network at every corner.

The model has no node for the gain stage's PMOS mirror. With the 1:3 mirror its pole lies near 34 MHz at tt (the diode's gm over the two gate capacitances, 66 MHz with the earlier 1:1 mirror), two decades above the crossover, so the admittances at 10 Hz and 100 kHz take gm2 through it unchanged. The compensation bench with every block as its schematic agrees within 1.4 degrees and 0.7% at every corner and load with that mirror. Whatever the mirror pole does to the inner resonance near 8 MHz at 5 mA is judged on the transistors by the output-peaking row, not by the model's damping.
