# Crossings

The five corners pair slow devices with 2.0 V and fast devices with 3.6 V. The specification's ranges also allow the other pairings, so we ran the shortest benches of every block once at twelve crossings that no corner covers. They are not part of CI. Each crossing is a `[[corner]]` of `design/crossings.toml`, which includes `signoff/kholdo.toml`, and the run is

```
make crossings
```

which calls `signoff sim design/crossings.toml loop load_step supply_rejection enable power_up line_step level_shifter mode_logic test_switches --corner <the twelve crossings> -j 2` and writes the table of every run, with its limit and verdict, to `doc/crossings_runs.md`. The run recorded here is from the drawn core's change, with kholdo_core simulated from its extracted layout and every other block from its schematic. Accuracy and full-chip runs were not part of it. The register's bench runs on dvdd alone and was not repeated.

| crossing | process | vin | temperature | passives | dvdd |
|---|---|---|---|---|---|
| ss_cold_vin_3v6, ss_hot_vin_3v6 | ss | 3.6 V | -20 and 85 C | wcs | 1.08 V |
| ff_cold_vin_2v0, ff_hot_vin_2v0 | ff | 2.0 V | -20 and 85 C | bcs | 1.32 V |
| tt_cold, tt_hot | tt | 3.0 V | -20 and 85 C | typical | 1.2 V |
| ss_passives_bcs_cold, ss_passives_bcs_hot | ss | 2.0 V | -20 and 85 C | bcs | 1.08 V |
| ff_passives_wcs_cold, ff_passives_wcs_hot | ff | 3.6 V | -20 and 85 C | wcs | 1.32 V |
| tt_dvdd_1v08_vin_3v6 | tt | 3.6 V | 27 C | typical | 1.08 V |
| ff_cold_dvdd_1v08_vin_3v6 | ff | 3.6 V | -20 C | bcs | 1.08 V |

## Results

All 276 runs met their rows. The table gives the worst figure of each row at each crossing, taken from the run table. The level-shifter, mode-logic and test-switch benches counted no failed check anywhere.

| crossing | phase margin (deg) | no load (deg) | peaking | undershoot (mV) | settling (us) | power-up (us) | power-up max (V) | psrr 1 kHz (dB) | psrr 100 kHz (dB) | line step low (V) | line step high (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_vin_3v6 | 71.7 | 69.2 | 1.022 | 107.5 | 12.62 | 11.6 | 1.265 | 97.85 | 30.3 | 1.147 | 1.255 |
| ss_hot_vin_3v6 | 72.46 | 69.96 | 1.007 | 132.7 | 10.61 | 10.04 | 1.24 | 95.61 | 28.88 | 1.146 | 1.256 |
| ff_cold_vin_2v0 | 70.18 | 67.72 | 1.242 | 83.14 | 5.12 | 4.387 | 1.228 | 98.91 | 36.47 | 1.167 | 1.234 |
| ff_hot_vin_2v0 | 70.87 | 68.16 | 1.222 | 102.9 | 4.602 | 4.015 | 1.218 | 97.4 | 35.13 | 1.166 | 1.235 |
| tt_cold | 71.06 | 68.55 | 1.123 | 94.1 | 8.85 | 7.621 | 1.246 | 100.5 | 33.38 | 1.158 | 1.244 |
| tt_hot | 71.81 | 69.26 | 1.106 | 116.6 | 7.545 | 6.79 | 1.23 | 98.44 | 31.99 | 1.157 | 1.244 |
| ss_passives_bcs_cold | 69.79 | 67.17 | 1.231 | 86.69 | 4.55 | 3.765 | 1.244 | 97.75 | 36.19 | 1.167 | 1.235 |
| ss_passives_bcs_hot | 70.53 | 67.92 | 1.213 | 106.8 | 4.142 | 3.61 | 1.224 | 95.72 | 34.88 | 1.165 | 1.236 |
| ff_passives_wcs_cold | 72.17 | 69.88 | 1.032 | 102.6 | 13.69 | 12.5 | 1.245 | 97.13 | 30.58 | 1.148 | 1.255 |
| ff_passives_wcs_hot | 72.83 | 70.26 | 1.016 | 127.3 | 11.48 | 10.35 | 1.233 | 94.49 | 29.12 | 1.147 | 1.255 |
| tt_dvdd_1v08_vin_3v6 | 71.72 | 69.2 | 1.116 | 102.3 | 8.898 | 8.22 | 1.241 | 98.38 | 32.95 | 1.158 | 1.244 |
| ff_cold_dvdd_1v08_vin_3v6 | 70.58 | 68.11 | 1.247 | 79.16 | 6.896 | 6.413 | 1.238 | 101.1 | 37.34 | 1.167 | 1.234 |

The soft start's ramp is timed by its rhigh resistor and MIM capacitor, so bcs passives with slow devices settle fastest (4.6 us) and wcs passives with fast devices slowest (13.7 us). The output peaking is highest where fast devices meet cold, as at the fast_cold corner.

## Other runs outside the rows

- Input ramps between the two of the power-up rows, with en high, at the five corners on the extracted core (`signoff sim signoff/kholdo.toml power_up --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --at ramp=1e-5,1e-4`). A 10 us ramp starts the soft start and peaks at 1.211 V or less. A 100 us ramp is too slow to start it, and the loop, wound up while vin is under the dropout, lets vout reach 1.3209 V at tt and 1.298 to 1.302 V at the other corners. The tt figure is 0.9 mV above the 1.32 V that a mode change may reach. The same run on the first soft start gave 1.3206 V, so the arming latch did not cause it. It stays open in `signoff/pending`.
- Before the layout froze, the loop bench ran on the extracted core at the five corners. The worst output peaking was 1.247 at fast_cold and 5 mA (1.26 on the schematic), and the smallest phase margin 68.1 degrees.
- The 1 us line step and the dropout recovery, at tt and slow_cold, are in the failure notes.
