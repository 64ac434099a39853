* KHOLDO whole circuit with the test register in d_cosim: regulation, atest and power down
.include $ROOT/benches/full_chip_stimulus.inc
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc
.include $ROOT/benches/full_chip_register.inc

* The stimulus drives vin, dvdd, en and the register lines, and the register drives its outputs.
.param steady_supply=0 steady_dvdd=0 steady_enable=0 register_reset=0 regulating_hint=0
.param iload=0.1m resistive_load=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 20n 280u 0 200n
let vin_current = -i(vsupply)
let v1 = v(xdut.v1)
wrdata vout.txt v(vout)
wrdata vin_current.txt vin_current
wrdata atest.txt v(atest)
wrdata v1.txt v1
.endc
.end
