* KHOLDO quiescent input current with no load, from a transient, and the current of each block
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo_metered
.include $ROOT/benches/frame.inc
.include $ROOT/build/bench/kholdo_metered.spice

.param iload=0 average_from=20u sum_tolerance=10n

* Each meter reads the current into one pin of a block: vin for every block, and the pass device's
* sense pin, where the sense finger's current leaves it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 10n 40u 0 50n
let vin_current = -i(vsupply)
wrdata vin_current.txt vin_current
wrdata vout.txt v(vout)
wrdata meter_pass.txt i(v.xdut.vmeter_pass)
wrdata meter_sense.txt i(v.xdut.vmeter_sense)
wrdata meter_core.txt i(v.xdut.vmeter_core)
wrdata meter_bias.txt i(v.xdut.vmeter_bias)
wrdata meter_lockout.txt i(v.xdut.vmeter_lockout)
wrdata meter_limit.txt i(v.xdut.vmeter_limit)
wrdata meter_rest.txt i(v.xdut.vmeter_rest)
.endc
.end
