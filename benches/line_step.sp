* KHOLDO line step: vin 2.0 to 3.6 V and back while regulating
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m edge=5u vin_low=2.0 vin_high=3.6 rise_at=20u fall_at=60u measure_from=10u
.param steady_supply=0 vin_start={vin_low}

* LINE STEP
vsupply vin_source 0 pwl(0 {vin_low} {rise_at} {vin_low} {rise_at+edge} {vin_high} {fall_at} {vin_high} {fall_at+edge} {vin_low})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 5n 100u 0 50n
wrdata vout.txt v(vout)
.endc
.end
