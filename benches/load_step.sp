* KHOLDO load step from 0.1 to 5 mA with 1 us edges
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m light_load=0.1m step_start=20u step_end=60u
.param steady_load=0

* LOAD STEP
iload vout 0 pwl(0 {light_load} {step_start} {light_load} {step_start+1u} {iload}
+ {step_end} {iload} {step_end+1u} {light_load} {step_end+40u} {light_load})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 5n 100u 0 50n
wrdata vout.txt v(vout)
.endc
.end
