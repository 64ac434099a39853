* KHOLDO brown-out: vin dips from 3.6 V with en high, with no load or with 240 ohm
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m dip=1.0 vin_high=3.6 edge=2u dip_at=30u dip_length=20u flat_window=10u
.param steady_supply=0 steady_load=0 vin_start={vin_high}

* VIN DIP
vsupply vin_source 0 pwl(0 {vin_high} {dip_at} {vin_high} {dip_at+edge} {dip}
+ {dip_at+edge+dip_length} {dip} {dip_at+2*edge+dip_length} {vin_high})

* LOAD
* The frame's resistive load divides by zero at no load, so the deck states its own.
.if (iload > 0)
rload vout 0 {target/iload}
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 5n 100u 0 50n
wrdata vout.txt v(vout)
.endc
.end
