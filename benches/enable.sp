* KHOLDO settling after enable into a resistive load of 1.2 V over iload
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m enable_at=5u flat_window=10u
.param steady_enable=0 resistive_load=1 regulating_hint=0

* EN STEP
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {dvdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 65u 0 50n
wrdata vout.txt v(vout)
.endc
.end
