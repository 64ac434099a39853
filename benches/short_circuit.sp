* KHOLDO output shorted to vss through 1 ohm at vin 3.6 V, then released
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=0 short_vin=3.6 short_start=20u short_end=120u edge=10n limit_window=30u flat_window=10u
.param steady_supply=0 steady_load=0 vin_start={short_vin}

* SUPPLY
vsupply vin_source 0 dc {short_vin}

* SHORT
* The switch is bench stimulus. It changes state halfway through its control's 10 ns edges, and
* the 1 ohm in series is the short.
vshort_control short_control 0 pwl(0 0 {short_start} 0 {short_start+edge} 1 {short_end} 1 {short_end+edge} 0)
sshort vout short_switched short_control 0 short_switch
.model short_switch sw vt=0.5 vh=0 ron=1m roff=1g
vshort_meter short_switched short_resistor 0
rshort short_resistor 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 5n 160u 0 50n
wrdata vout.txt v(vout)
wrdata short_current.txt i(vshort_meter)
.endc
.end
