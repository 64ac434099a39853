* KHOLDO quiescent input current with no load, from a transient
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=0 average_from=20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 40u 0 50n
let vin_current = -i(vsupply)
wrdata vin_current.txt vin_current
wrdata vout.txt v(vout)
.endc
.end
