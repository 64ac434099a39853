* KHOLDO whole circuit with the test register in d_cosim: vin ramps with dvdd at 0 V
.include $ROOT/benches/full_chip_unpowered_stimulus.inc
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
tran 20n 1140u 0 200n
wrdata vout.txt v(vout)
.endc
.end
