* KHOLDO untrimmed output at 5 mA, from enable to steady state
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m flat_window=5u enable_at=2u
.param steady_enable=0 regulating_hint=0

* EN STEP
* The run starts with the regulator off. The regulating operating point, with the feedback loops of
* the lockout and the current limit, converged for only some mismatch samples at vin 2.0 V.
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {dvdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 40u 0 200n
wrdata vout.txt v(vout)
.endc
.end
