* KHOLDO untrimmed output at 5 mA, from a transient to steady state
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m flat_window=5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 30u 0 50n
wrdata vout.txt v(vout)
.endc
.end
