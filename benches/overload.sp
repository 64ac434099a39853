* KHOLDO overload: rover switched in beside a resistive load and removed, the loop held in the current limit
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m rover=50 edge=1u enable_at=2u overload_at=30u overload_length=30u
.param flat_window=10u hold_window=5u
.param steady_enable=0 steady_load=0 regulating_hint=0

* EN STEP
* The run starts with the regulator off, since its regulating operating point with a resistive
* load fails at some corners.
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {dvdd})

* LOAD
* The frame's resistive load divides by zero at no load, so the deck states its own.
.if (iload > 0)
rload vout 0 {target/iload}
.endif

* OVERLOAD
* The switch is bench stimulus. Its conductance is ramped by the control over the edge time, so
* rover comes and goes with real edges.
vover_control over_control 0 pwl(0 0 {overload_at} 0 {overload_at+edge} 1
+ {overload_at+edge+overload_length} 1 {overload_at+2*edge+overload_length} 0)
bover vout 0 i={1/rover} * v(vout) * v(over_control)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 5n 105u 0 50n
wrdata vout.txt v(vout)
wrdata supply_current.txt i(vsupply)
.endc
.end
