<!-- written by make model-record (model/record.tcl); edits here are overwritten -->
# Model record

The Verilog-A model of the regulator ran a 1 ms load profile at tt, with the parameters that one
run of the model bench fitted at tt (`build/model_record/spec/model/tt/model.params`). The profile is the PWL load of
`model/profile.sp`: steps between 0, 0.1, 1 and 5 mA with 1 us edges, a burst of 5 mA pulses,
a ramp from 0 to 5 mA over 200 us and a step back to 0 with a 10 us edge. Every figure here is
the model's, not the transistors'. The run is in `build/model_record_profile`.

Result: every limit that applies is met.

| figure | value | at |
|---|---|---|
| lowest vout | 1.0650 V | 440.16 us |
| highest vout | 1.2635 V | 481.03 us |
| CPU time of the analysis, as ngspice counts it | 0.377 s | |
| time points | 50236 | |

## Load changes

A change lasts until the next one starts. The deviation is the largest distance of vout from
1.2 V in that time, and the undershoot is the largest drop below the level at the change's start.
Settling runs from the start of the change until vout last lies outside 1% of the level it
rests at before the next change. The specification's undershoot limit applies to the 0.1 to 5 mA
step with a 1 us edge, and its settling limit to every step.

| change | start (us) | deviation (mV) | at (us) | undershoot (mV) | settling (us) | limit | status |
|---|---|---|---|---|---|---|---|
| 0 to 0.1 mA in 1 us | 40.0 | -9.3 | 40.29 | 9.5 | 0.00 | settling 20 us | PASS |
| 0.1 to 1 mA in 1 us | 80.0 | -28.4 | 80.21 | 28.5 | 1.39 | settling 20 us | PASS |
| 1 to 5 mA in 1 us | 120.0 | -39.3 | 120.23 | 39.4 | 1.63 | settling 20 us | PASS |
| 5 to 1 mA in 1 us | 160.0 | -26.6 | 161.29 | 26.7 | 1.67 | settling 20 us | PASS |
| 1 to 0.1 mA in 1 us | 200.0 | -19.2 | 201.31 | 19.3 | 1.55 | settling 20 us | PASS |
| 0.1 to 5 mA in 1 us | 240.0 | -96.1 | 240.18 | 96.2 | 1.73 | undershoot 250 mV, settling 20 us | PASS |
| 5 to 0.1 mA in 1 us | 280.0 | -51.0 | 281.31 | 51.2 | 1.81 | settling 20 us | PASS |
| 0.1 to 0 mA in 1 us | 320.0 | -7.6 | 321.39 | 7.8 | 0.00 | settling 20 us | PASS |
| 0 to 1 mA in 1 us | 360.0 | -52.5 | 360.21 | 52.7 | 1.47 | settling 20 us | PASS |
| 1 to 0 mA in 1 us | 400.0 | -33.2 | 401.41 | 33.3 | 1.71 | settling 20 us | PASS |
| 0 to 5 mA in 1 us | 440.0 | -135.0 | 440.16 | 135.2 | 1.77 | settling 20 us | PASS |
| 5 to 0 mA in 1 us | 480.0 | -75.1 | 481.43 | 75.3 | 1.79 | settling 20 us | PASS |
| 10 pulses of 5 mA from 0 mA | 520.0 | -135.0 | 520.16 | 135.2 | 94.79 |  |  |
| 0 to 5 mA in 200 us | 660.0 | -2.5 | 660.33 | 2.7 | 0.00 |  |  |
| 5 to 0 mA in 10 us | 900.0 | -22.5 | 910.41 | 22.7 | 10.63 | settling 20 us | PASS |
