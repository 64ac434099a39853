* record
.param check_low_load=4e-05
.param check_high_load=7e-05
.param check_bad_key=0.00011
.param atest_from=0.00012
.param check_atest=0.00017
.param check_pass_high_vin=0.000225
.param pass_swing_from=0.00023
.param check_pass_on=0.00028
.param check_pass_stored=0.00033
.param en_low_current_from=0.00037
.param en_low_current_to=0.00038
.param pass_swing_to=0.000395
.param vin_high_from=0.000395
.param down_from=0.00047
.param down_to=0.00048
.param normal_from=0.00049
.param normal_to=0.00053
.param ramp_fast_from=0.000555
.param ramp_fast_to=0.00059
.param ramp_slow_from=0.000605
.param ramp_slow_to=0.00163
.param stop=0.00163
