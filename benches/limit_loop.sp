* KHOLDO in the current limit: a 0.5 mA step on and off inside a 50 ohm overload beside 240 ohm
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m rover=50 step=0.5m edge=100n enable_at=2u step_on=20u step_off=32u settle_window=2u
.param steady_enable=0 resistive_load=1 regulating_hint=0

* EN STEP
* The run starts with the regulator off and enters the limit from enable, so no operating point
* of the wound-up loop is needed.
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {dvdd})

* OVERLOAD AND STEP
rover vout 0 {rover}
istep vout 0 pwl(0 0 {step_on} 0 {step_on+edge} {step} {step_off} {step} {step_off+edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 2n 44u 0 10n
wrdata vout.txt v(vout)
.endc
.end
