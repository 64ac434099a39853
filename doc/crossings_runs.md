<!-- written by make crossings (design/crossings_table.tcl) from build/crossings/spec/values.csv -->
| row | crossing | figure | unit | limit | verdict |
|---|---|---|---|---|---|
| phase_margin | ss_cold_vin_3v6 iload=0.0001 | 71.7026 | deg | at least 50 | met |
| phase_margin | ss_cold_vin_3v6 iload=0.005 | 72.7882 | deg | at least 50 | met |
| phase_margin | ss_hot_vin_3v6 iload=0.0001 | 72.4603 | deg | at least 50 | met |
| phase_margin | ss_hot_vin_3v6 iload=0.005 | 73.5956 | deg | at least 50 | met |
| phase_margin | ff_cold_vin_2v0 iload=0.0001 | 70.1814 | deg | at least 50 | met |
| phase_margin | ff_cold_vin_2v0 iload=0.005 | 71.4227 | deg | at least 50 | met |
| phase_margin | ff_hot_vin_2v0 iload=0.0001 | 70.8687 | deg | at least 50 | met |
| phase_margin | ff_hot_vin_2v0 iload=0.005 | 72.2073 | deg | at least 50 | met |
| phase_margin | tt_cold iload=0.0001 | 71.0592 | deg | at least 50 | met |
| phase_margin | tt_cold iload=0.005 | 72.2801 | deg | at least 50 | met |
| phase_margin | tt_hot iload=0.0001 | 71.8061 | deg | at least 50 | met |
| phase_margin | tt_hot iload=0.005 | 73.0993 | deg | at least 50 | met |
| phase_margin | ss_passives_bcs_cold iload=0.0001 | 69.7879 | deg | at least 50 | met |
| phase_margin | ss_passives_bcs_cold iload=0.005 | 71.0594 | deg | at least 50 | met |
| phase_margin | ss_passives_bcs_hot iload=0.0001 | 70.5307 | deg | at least 50 | met |
| phase_margin | ss_passives_bcs_hot iload=0.005 | 71.8135 | deg | at least 50 | met |
| phase_margin | ff_passives_wcs_cold iload=0.0001 | 72.1657 | deg | at least 50 | met |
| phase_margin | ff_passives_wcs_cold iload=0.005 | 73.1502 | deg | at least 50 | met |
| phase_margin | ff_passives_wcs_hot iload=0.0001 | 72.8333 | deg | at least 50 | met |
| phase_margin | ff_passives_wcs_hot iload=0.005 | 73.9521 | deg | at least 50 | met |
| phase_margin | tt_dvdd_1v08_vin_3v6 iload=0.0001 | 71.7157 | deg | at least 50 | met |
| phase_margin | tt_dvdd_1v08_vin_3v6 iload=0.005 | 72.9503 | deg | at least 50 | met |
| phase_margin | ff_cold_dvdd_1v08_vin_3v6 iload=0.0001 | 70.5843 | deg | at least 50 | met |
| phase_margin | ff_cold_dvdd_1v08_vin_3v6 iload=0.005 | 71.9479 | deg | at least 50 | met |
| phase_margin_no_load | ss_cold_vin_3v6 iload=0 | 69.2024 | deg | at least 50 | met |
| phase_margin_no_load | ss_hot_vin_3v6 iload=0 | 69.9593 | deg | at least 50 | met |
| phase_margin_no_load | ff_cold_vin_2v0 iload=0 | 67.7185 | deg | at least 50 | met |
| phase_margin_no_load | ff_hot_vin_2v0 iload=0 | 68.1603 | deg | at least 50 | met |
| phase_margin_no_load | tt_cold iload=0 | 68.548 | deg | at least 50 | met |
| phase_margin_no_load | tt_hot iload=0 | 69.2611 | deg | at least 50 | met |
| phase_margin_no_load | ss_passives_bcs_cold iload=0 | 67.1729 | deg | at least 50 | met |
| phase_margin_no_load | ss_passives_bcs_hot iload=0 | 67.9155 | deg | at least 50 | met |
| phase_margin_no_load | ff_passives_wcs_cold iload=0 | 69.8783 | deg | at least 50 | met |
| phase_margin_no_load | ff_passives_wcs_hot iload=0 | 70.2563 | deg | at least 50 | met |
| phase_margin_no_load | tt_dvdd_1v08_vin_3v6 iload=0 | 69.1968 | deg | at least 50 | met |
| phase_margin_no_load | ff_cold_dvdd_1v08_vin_3v6 iload=0 | 68.1063 | deg | at least 50 | met |
| undershoot | ss_cold_vin_3v6 | 107.546 | mV | at most 250 | met |
| undershoot | ss_hot_vin_3v6 | 132.673 | mV | at most 250 | met |
| undershoot | ff_cold_vin_2v0 | 83.1411 | mV | at most 250 | met |
| undershoot | ff_hot_vin_2v0 | 102.934 | mV | at most 250 | met |
| undershoot | tt_cold | 94.0979 | mV | at most 250 | met |
| undershoot | tt_hot | 116.64 | mV | at most 250 | met |
| undershoot | ss_passives_bcs_cold | 86.6925 | mV | at most 250 | met |
| undershoot | ss_passives_bcs_hot | 106.825 | mV | at most 250 | met |
| undershoot | ff_passives_wcs_cold | 102.604 | mV | at most 250 | met |
| undershoot | ff_passives_wcs_hot | 127.311 | mV | at most 250 | met |
| undershoot | tt_dvdd_1v08_vin_3v6 | 102.265 | mV | at most 250 | met |
| undershoot | ff_cold_dvdd_1v08_vin_3v6 | 79.1594 | mV | at most 250 | met |
| settling | ss_cold_vin_3v6 iload=0.0001 | 12.5767 | us | at most 20 | met |
| settling | ss_cold_vin_3v6 iload=0.005 | 12.6166 | us | at most 20 | met |
| settling | ss_hot_vin_3v6 iload=0.0001 | 10.6054 | us | at most 20 | met |
| settling | ss_hot_vin_3v6 iload=0.005 | 10.5899 | us | at most 20 | met |
| settling | ff_cold_vin_2v0 iload=0.0001 | 5.1197 | us | at most 20 | met |
| settling | ff_cold_vin_2v0 iload=0.005 | 5.10345 | us | at most 20 | met |
| settling | ff_hot_vin_2v0 iload=0.0001 | 4.60155 | us | at most 20 | met |
| settling | ff_hot_vin_2v0 iload=0.005 | 4.59692 | us | at most 20 | met |
| settling | tt_cold iload=0.0001 | 8.85042 | us | at most 20 | met |
| settling | tt_cold iload=0.005 | 8.8311 | us | at most 20 | met |
| settling | tt_hot iload=0.0001 | 7.54103 | us | at most 20 | met |
| settling | tt_hot iload=0.005 | 7.54497 | us | at most 20 | met |
| settling | ss_passives_bcs_cold iload=0.0001 | 4.55004 | us | at most 20 | met |
| settling | ss_passives_bcs_cold iload=0.005 | 4.5434 | us | at most 20 | met |
| settling | ss_passives_bcs_hot iload=0.0001 | 4.14209 | us | at most 20 | met |
| settling | ss_passives_bcs_hot iload=0.005 | 4.13531 | us | at most 20 | met |
| settling | ff_passives_wcs_cold iload=0.0001 | 13.6908 | us | at most 20 | met |
| settling | ff_passives_wcs_cold iload=0.005 | 13.6869 | us | at most 20 | met |
| settling | ff_passives_wcs_hot iload=0.0001 | 11.4763 | us | at most 20 | met |
| settling | ff_passives_wcs_hot iload=0.005 | 11.4575 | us | at most 20 | met |
| settling | tt_dvdd_1v08_vin_3v6 iload=0.0001 | 8.89794 | us | at most 20 | met |
| settling | tt_dvdd_1v08_vin_3v6 iload=0.005 | 8.87311 | us | at most 20 | met |
| settling | ff_cold_dvdd_1v08_vin_3v6 iload=0.0001 | 6.86713 | us | at most 20 | met |
| settling | ff_cold_dvdd_1v08_vin_3v6 iload=0.005 | 6.89562 | us | at most 20 | met |
| power_up | ss_cold_vin_3v6 ramp=1e-06 | 11.5962 | us | at most 20 | met |
| power_up | ss_cold_vin_3v6 ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ss_hot_vin_3v6 ramp=1e-06 | 10.0422 | us | at most 20 | met |
| power_up | ss_hot_vin_3v6 ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ff_cold_vin_2v0 ramp=1e-06 | 4.38665 | us | at most 20 | met |
| power_up | ff_cold_vin_2v0 ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ff_hot_vin_2v0 ramp=1e-06 | 4.01495 | us | at most 20 | met |
| power_up | ff_hot_vin_2v0 ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | tt_cold ramp=1e-06 | 7.621 | us | at most 20 | met |
| power_up | tt_cold ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | tt_hot ramp=1e-06 | 6.79049 | us | at most 20 | met |
| power_up | tt_hot ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ss_passives_bcs_cold ramp=1e-06 | 3.76516 | us | at most 20 | met |
| power_up | ss_passives_bcs_cold ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ss_passives_bcs_hot ramp=1e-06 | 3.61 | us | at most 20 | met |
| power_up | ss_passives_bcs_hot ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ff_passives_wcs_cold ramp=1e-06 | 12.5047 | us | at most 20 | met |
| power_up | ff_passives_wcs_cold ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ff_passives_wcs_hot ramp=1e-06 | 10.3538 | us | at most 20 | met |
| power_up | ff_passives_wcs_hot ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | tt_dvdd_1v08_vin_3v6 ramp=1e-06 | 8.21954 | us | at most 20 | met |
| power_up | tt_dvdd_1v08_vin_3v6 ramp=0.001 | 0.0 | us | at most 20 | met |
| power_up | ff_cold_dvdd_1v08_vin_3v6 ramp=1e-06 | 6.41348 | us | at most 20 | met |
| power_up | ff_cold_dvdd_1v08_vin_3v6 ramp=0.001 | 0.0 | us | at most 20 | met |
| psrr_1k | ss_cold_vin_3v6 | 97.8456 | dB | at least 45 | met |
| psrr_1k | ss_hot_vin_3v6 | 95.6053 | dB | at least 45 | met |
| psrr_1k | ff_cold_vin_2v0 | 98.9078 | dB | at least 45 | met |
| psrr_1k | ff_hot_vin_2v0 | 97.3969 | dB | at least 45 | met |
| psrr_1k | tt_cold | 100.496 | dB | at least 45 | met |
| psrr_1k | tt_hot | 98.4432 | dB | at least 45 | met |
| psrr_1k | ss_passives_bcs_cold | 97.7509 | dB | at least 45 | met |
| psrr_1k | ss_passives_bcs_hot | 95.7237 | dB | at least 45 | met |
| psrr_1k | ff_passives_wcs_cold | 97.129 | dB | at least 45 | met |
| psrr_1k | ff_passives_wcs_hot | 94.4861 | dB | at least 45 | met |
| psrr_1k | tt_dvdd_1v08_vin_3v6 | 98.383 | dB | at least 45 | met |
| psrr_1k | ff_cold_dvdd_1v08_vin_3v6 | 101.148 | dB | at least 45 | met |
| psrr_100k | ss_cold_vin_3v6 | 30.2979 | dB | at least 25 | met |
| psrr_100k | ss_hot_vin_3v6 | 28.8792 | dB | at least 25 | met |
| psrr_100k | ff_cold_vin_2v0 | 36.4722 | dB | at least 25 | met |
| psrr_100k | ff_hot_vin_2v0 | 35.1336 | dB | at least 25 | met |
| psrr_100k | tt_cold | 33.3822 | dB | at least 25 | met |
| psrr_100k | tt_hot | 31.9922 | dB | at least 25 | met |
| psrr_100k | ss_passives_bcs_cold | 36.1942 | dB | at least 25 | met |
| psrr_100k | ss_passives_bcs_hot | 34.8832 | dB | at least 25 | met |
| psrr_100k | ff_passives_wcs_cold | 30.5827 | dB | at least 25 | met |
| psrr_100k | ff_passives_wcs_hot | 29.1183 | dB | at least 25 | met |
| psrr_100k | tt_dvdd_1v08_vin_3v6 | 32.9459 | dB | at least 25 | met |
| psrr_100k | ff_cold_dvdd_1v08_vin_3v6 | 37.3354 | dB | at least 25 | met |
| output_peaking | ss_cold_vin_3v6 iload=0 | 0.913484 | ratio | at most 1.3 | met |
| output_peaking | ss_cold_vin_3v6 iload=0.0001 | 0.913147 | ratio | at most 1.3 | met |
| output_peaking | ss_cold_vin_3v6 iload=0.005 | 1.02239 | ratio | at most 1.3 | met |
| output_peaking | ss_hot_vin_3v6 iload=0 | 0.938282 | ratio | at most 1.3 | met |
| output_peaking | ss_hot_vin_3v6 iload=0.0001 | 0.908706 | ratio | at most 1.3 | met |
| output_peaking | ss_hot_vin_3v6 iload=0.005 | 1.00704 | ratio | at most 1.3 | met |
| output_peaking | ff_cold_vin_2v0 iload=0 | 1.10681 | ratio | at most 1.3 | met |
| output_peaking | ff_cold_vin_2v0 iload=0.0001 | 1.11176 | ratio | at most 1.3 | met |
| output_peaking | ff_cold_vin_2v0 iload=0.005 | 1.24178 | ratio | at most 1.3 | met |
| output_peaking | ff_hot_vin_2v0 iload=0 | 1.14273 | ratio | at most 1.3 | met |
| output_peaking | ff_hot_vin_2v0 iload=0.0001 | 1.10619 | ratio | at most 1.3 | met |
| output_peaking | ff_hot_vin_2v0 iload=0.005 | 1.2221 | ratio | at most 1.3 | met |
| output_peaking | tt_cold iload=0 | 1.00236 | ratio | at most 1.3 | met |
| output_peaking | tt_cold iload=0.0001 | 1.00309 | ratio | at most 1.3 | met |
| output_peaking | tt_cold iload=0.005 | 1.12337 | ratio | at most 1.3 | met |
| output_peaking | tt_hot iload=0 | 1.02822 | ratio | at most 1.3 | met |
| output_peaking | tt_hot iload=0.0001 | 0.998201 | ratio | at most 1.3 | met |
| output_peaking | tt_hot iload=0.005 | 1.10636 | ratio | at most 1.3 | met |
| output_peaking | ss_passives_bcs_cold iload=0 | 1.11028 | ratio | at most 1.3 | met |
| output_peaking | ss_passives_bcs_cold iload=0.0001 | 1.11068 | ratio | at most 1.3 | met |
| output_peaking | ss_passives_bcs_cold iload=0.005 | 1.23107 | ratio | at most 1.3 | met |
| output_peaking | ss_passives_bcs_hot iload=0 | 1.14021 | ratio | at most 1.3 | met |
| output_peaking | ss_passives_bcs_hot iload=0.0001 | 1.10568 | ratio | at most 1.3 | met |
| output_peaking | ss_passives_bcs_hot iload=0.005 | 1.21252 | ratio | at most 1.3 | met |
| output_peaking | ff_passives_wcs_cold iload=0 | 0.906673 | ratio | at most 1.3 | met |
| output_peaking | ff_passives_wcs_cold iload=0.0001 | 0.914848 | ratio | at most 1.3 | met |
| output_peaking | ff_passives_wcs_cold iload=0.005 | 1.0322 | ratio | at most 1.3 | met |
| output_peaking | ff_passives_wcs_hot iload=0 | 0.943121 | ratio | at most 1.3 | met |
| output_peaking | ff_passives_wcs_hot iload=0.0001 | 0.90916 | ratio | at most 1.3 | met |
| output_peaking | ff_passives_wcs_hot iload=0.005 | 1.0157 | ratio | at most 1.3 | met |
| output_peaking | tt_dvdd_1v08_vin_3v6 iload=0 | 1.02373 | ratio | at most 1.3 | met |
| output_peaking | tt_dvdd_1v08_vin_3v6 iload=0.0001 | 1.00051 | ratio | at most 1.3 | met |
| output_peaking | tt_dvdd_1v08_vin_3v6 iload=0.005 | 1.11613 | ratio | at most 1.3 | met |
| output_peaking | ff_cold_dvdd_1v08_vin_3v6 iload=0 | 1.1154 | ratio | at most 1.3 | met |
| output_peaking | ff_cold_dvdd_1v08_vin_3v6 iload=0.0001 | 1.1133 | ratio | at most 1.3 | met |
| output_peaking | ff_cold_dvdd_1v08_vin_3v6 iload=0.005 | 1.24693 | ratio | at most 1.3 | met |
| power_up_overshoot | ss_cold_vin_3v6 ramp=1e-06 | 1.20614 | V | at most 1.32 | met |
| power_up_overshoot | ss_cold_vin_3v6 ramp=0.001 | 1.26531 | V | at most 1.32 | met |
| power_up_overshoot | ss_hot_vin_3v6 ramp=1e-06 | 1.20686 | V | at most 1.32 | met |
| power_up_overshoot | ss_hot_vin_3v6 ramp=0.001 | 1.24032 | V | at most 1.32 | met |
| power_up_overshoot | ff_cold_vin_2v0 ramp=1e-06 | 1.20429 | V | at most 1.32 | met |
| power_up_overshoot | ff_cold_vin_2v0 ramp=0.001 | 1.22795 | V | at most 1.32 | met |
| power_up_overshoot | ff_hot_vin_2v0 ramp=1e-06 | 1.20426 | V | at most 1.32 | met |
| power_up_overshoot | ff_hot_vin_2v0 ramp=0.001 | 1.21822 | V | at most 1.32 | met |
| power_up_overshoot | tt_cold ramp=1e-06 | 1.20772 | V | at most 1.32 | met |
| power_up_overshoot | tt_cold ramp=0.001 | 1.24598 | V | at most 1.32 | met |
| power_up_overshoot | tt_hot ramp=1e-06 | 1.2075 | V | at most 1.32 | met |
| power_up_overshoot | tt_hot ramp=0.001 | 1.22965 | V | at most 1.32 | met |
| power_up_overshoot | ss_passives_bcs_cold ramp=1e-06 | 1.20626 | V | at most 1.32 | met |
| power_up_overshoot | ss_passives_bcs_cold ramp=0.001 | 1.24368 | V | at most 1.32 | met |
| power_up_overshoot | ss_passives_bcs_hot ramp=1e-06 | 1.20552 | V | at most 1.32 | met |
| power_up_overshoot | ss_passives_bcs_hot ramp=0.001 | 1.22398 | V | at most 1.32 | met |
| power_up_overshoot | ff_passives_wcs_cold ramp=1e-06 | 1.2054 | V | at most 1.32 | met |
| power_up_overshoot | ff_passives_wcs_cold ramp=0.001 | 1.24489 | V | at most 1.32 | met |
| power_up_overshoot | ff_passives_wcs_hot ramp=1e-06 | 1.20741 | V | at most 1.32 | met |
| power_up_overshoot | ff_passives_wcs_hot ramp=0.001 | 1.23261 | V | at most 1.32 | met |
| power_up_overshoot | tt_dvdd_1v08_vin_3v6 ramp=1e-06 | 1.20737 | V | at most 1.32 | met |
| power_up_overshoot | tt_dvdd_1v08_vin_3v6 ramp=0.001 | 1.24089 | V | at most 1.32 | met |
| power_up_overshoot | ff_cold_dvdd_1v08_vin_3v6 ramp=1e-06 | 1.20678 | V | at most 1.32 | met |
| power_up_overshoot | ff_cold_dvdd_1v08_vin_3v6 ramp=0.001 | 1.23848 | V | at most 1.32 | met |
| level_shifter | ss_cold_vin_3v6 | 0.0 | checks | at most 0 | met |
| level_shifter | ss_hot_vin_3v6 | 0.0 | checks | at most 0 | met |
| level_shifter | ff_cold_vin_2v0 | 0.0 | checks | at most 0 | met |
| level_shifter | ff_hot_vin_2v0 | 0.0 | checks | at most 0 | met |
| level_shifter | tt_cold | 0.0 | checks | at most 0 | met |
| level_shifter | tt_hot | 0.0 | checks | at most 0 | met |
| level_shifter | ss_passives_bcs_cold | 0.0 | checks | at most 0 | met |
| level_shifter | ss_passives_bcs_hot | 0.0 | checks | at most 0 | met |
| level_shifter | ff_passives_wcs_cold | 0.0 | checks | at most 0 | met |
| level_shifter | ff_passives_wcs_hot | 0.0 | checks | at most 0 | met |
| level_shifter | tt_dvdd_1v08_vin_3v6 | 0.0 | checks | at most 0 | met |
| level_shifter | ff_cold_dvdd_1v08_vin_3v6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ss_cold_vin_3v6 vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ss_hot_vin_3v6 vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ff_cold_vin_2v0 vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ff_hot_vin_2v0 vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | tt_cold vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | tt_hot vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ss_passives_bcs_cold vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ss_passives_bcs_hot vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ff_passives_wcs_cold vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ff_passives_wcs_hot vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | tt_dvdd_1v08_vin_3v6 vdd=3.6 | 0.0 | checks | at most 0 | met |
| level_shifter_low_dvdd_high_vin | ff_cold_dvdd_1v08_vin_3v6 vdd=3.6 | 0.0 | checks | at most 0 | met |
| mode_logic | ss_cold_vin_3v6 | 0.0 | checks | at most 0 | met |
| mode_logic | ss_hot_vin_3v6 | 0.0 | checks | at most 0 | met |
| mode_logic | ff_cold_vin_2v0 | 0.0 | checks | at most 0 | met |
| mode_logic | ff_hot_vin_2v0 | 0.0 | checks | at most 0 | met |
| mode_logic | tt_cold | 0.0 | checks | at most 0 | met |
| mode_logic | tt_hot | 0.0 | checks | at most 0 | met |
| mode_logic | ss_passives_bcs_cold | 0.0 | checks | at most 0 | met |
| mode_logic | ss_passives_bcs_hot | 0.0 | checks | at most 0 | met |
| mode_logic | ff_passives_wcs_cold | 0.0 | checks | at most 0 | met |
| mode_logic | ff_passives_wcs_hot | 0.0 | checks | at most 0 | met |
| mode_logic | tt_dvdd_1v08_vin_3v6 | 0.0 | checks | at most 0 | met |
| mode_logic | ff_cold_dvdd_1v08_vin_3v6 | 0.0 | checks | at most 0 | met |
| test_switches | ss_cold_vin_3v6 | 0.0 | checks | at most 0 | met |
| test_switches | ss_hot_vin_3v6 | 0.0 | checks | at most 0 | met |
| test_switches | ff_cold_vin_2v0 | 0.0 | checks | at most 0 | met |
| test_switches | ff_hot_vin_2v0 | 0.0 | checks | at most 0 | met |
| test_switches | tt_cold | 0.0 | checks | at most 0 | met |
| test_switches | tt_hot | 0.0 | checks | at most 0 | met |
| test_switches | ss_passives_bcs_cold | 0.0 | checks | at most 0 | met |
| test_switches | ss_passives_bcs_hot | 0.0 | checks | at most 0 | met |
| test_switches | ff_passives_wcs_cold | 0.0 | checks | at most 0 | met |
| test_switches | ff_passives_wcs_hot | 0.0 | checks | at most 0 | met |
| test_switches | tt_dvdd_1v08_vin_3v6 | 0.0 | checks | at most 0 | met |
| test_switches | ff_cold_dvdd_1v08_vin_3v6 | 0.0 | checks | at most 0 | met |
| line_step_low | ss_cold_vin_3v6 iload=0 | 1.14749 | V | at least 1.08 | met |
| line_step_low | ss_cold_vin_3v6 iload=0.005 | 1.15644 | V | at least 1.08 | met |
| line_step_low | ss_hot_vin_3v6 iload=0 | 1.14588 | V | at least 1.08 | met |
| line_step_low | ss_hot_vin_3v6 iload=0.005 | 1.155 | V | at least 1.08 | met |
| line_step_low | ff_cold_vin_2v0 iload=0 | 1.16731 | V | at least 1.08 | met |
| line_step_low | ff_cold_vin_2v0 iload=0.005 | 1.17253 | V | at least 1.08 | met |
| line_step_low | ff_hot_vin_2v0 iload=0 | 1.16553 | V | at least 1.08 | met |
| line_step_low | ff_hot_vin_2v0 iload=0.005 | 1.17107 | V | at least 1.08 | met |
| line_step_low | tt_cold iload=0 | 1.15846 | V | at least 1.08 | met |
| line_step_low | tt_cold iload=0.005 | 1.16527 | V | at least 1.08 | met |
| line_step_low | tt_hot iload=0 | 1.15659 | V | at least 1.08 | met |
| line_step_low | tt_hot iload=0.005 | 1.16371 | V | at least 1.08 | met |
| line_step_low | ss_passives_bcs_cold iload=0 | 1.16677 | V | at least 1.08 | met |
| line_step_low | ss_passives_bcs_cold iload=0.005 | 1.17204 | V | at least 1.08 | met |
| line_step_low | ss_passives_bcs_hot iload=0 | 1.16506 | V | at least 1.08 | met |
| line_step_low | ss_passives_bcs_hot iload=0.005 | 1.17058 | V | at least 1.08 | met |
| line_step_low | ff_passives_wcs_cold iload=0 | 1.14822 | V | at least 1.08 | met |
| line_step_low | ff_passives_wcs_cold iload=0.005 | 1.15712 | V | at least 1.08 | met |
| line_step_low | ff_passives_wcs_hot iload=0 | 1.14657 | V | at least 1.08 | met |
| line_step_low | ff_passives_wcs_hot iload=0.005 | 1.15567 | V | at least 1.08 | met |
| line_step_low | tt_dvdd_1v08_vin_3v6 iload=0 | 1.15762 | V | at least 1.08 | met |
| line_step_low | tt_dvdd_1v08_vin_3v6 iload=0.005 | 1.16457 | V | at least 1.08 | met |
| line_step_low | ff_cold_dvdd_1v08_vin_3v6 iload=0 | 1.16731 | V | at least 1.08 | met |
| line_step_low | ff_cold_dvdd_1v08_vin_3v6 iload=0.005 | 1.17253 | V | at least 1.08 | met |
| line_step_high | ss_cold_vin_3v6 iload=0 | 1.25541 | V | at most 1.32 | met |
| line_step_high | ss_cold_vin_3v6 iload=0.005 | 1.24889 | V | at most 1.32 | met |
| line_step_high | ss_hot_vin_3v6 iload=0 | 1.25557 | V | at most 1.32 | met |
| line_step_high | ss_hot_vin_3v6 iload=0.005 | 1.24854 | V | at most 1.32 | met |
| line_step_high | ff_cold_vin_2v0 iload=0 | 1.23411 | V | at most 1.32 | met |
| line_step_high | ff_cold_vin_2v0 iload=0.005 | 1.22974 | V | at most 1.32 | met |
| line_step_high | ff_hot_vin_2v0 iload=0 | 1.23526 | V | at most 1.32 | met |
| line_step_high | ff_hot_vin_2v0 iload=0.005 | 1.23052 | V | at most 1.32 | met |
| line_step_high | tt_cold iload=0 | 1.24354 | V | at most 1.32 | met |
| line_step_high | tt_cold iload=0.005 | 1.23819 | V | at most 1.32 | met |
| line_step_high | tt_hot iload=0 | 1.2445 | V | at most 1.32 | met |
| line_step_high | tt_hot iload=0.005 | 1.23866 | V | at most 1.32 | met |
| line_step_high | ss_passives_bcs_cold iload=0 | 1.23456 | V | at most 1.32 | met |
| line_step_high | ss_passives_bcs_cold iload=0.005 | 1.23015 | V | at most 1.32 | met |
| line_step_high | ss_passives_bcs_hot iload=0 | 1.23565 | V | at most 1.32 | met |
| line_step_high | ss_passives_bcs_hot iload=0.005 | 1.23097 | V | at most 1.32 | met |
| line_step_high | ff_passives_wcs_cold iload=0 | 1.25493 | V | at most 1.32 | met |
| line_step_high | ff_passives_wcs_cold iload=0.005 | 1.24849 | V | at most 1.32 | met |
| line_step_high | ff_passives_wcs_hot iload=0 | 1.25507 | V | at most 1.32 | met |
| line_step_high | ff_passives_wcs_hot iload=0.005 | 1.24803 | V | at most 1.32 | met |
| line_step_high | tt_dvdd_1v08_vin_3v6 iload=0 | 1.24393 | V | at most 1.32 | met |
| line_step_high | tt_dvdd_1v08_vin_3v6 iload=0.005 | 1.23834 | V | at most 1.32 | met |
| line_step_high | ff_cold_dvdd_1v08_vin_3v6 iload=0 | 1.23411 | V | at most 1.32 | met |
| line_step_high | ff_cold_dvdd_1v08_vin_3v6 iload=0.005 | 1.22974 | V | at most 1.32 | met |
