* KHOLDO start-up on an input ramp with en high, into a resistive load
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param ramp=1u iload=5m ramp_start=2u flat_window=10u
.param steady_supply=0 resistive_load=1 regulating_hint=0

* INPUT RAMP
vsupply vin_source 0 pwl(0 0 {ramp_start} 0 {ramp_start+ramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
* one record long enough for the slowest ramp, since .control cannot read the ramp parameter
tran 10n 1.07m 0 1u
wrdata vout.txt v(vout)
.endc
.end
