* KHOLDO loop gain by Tian's probe in the tap to fb tie, and the closed-loop output impedance
xdut vin 0 vout tap fb vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m
.param load_capacitance=100p

* PROBE
vprobe fb tap dc 0 ac 1
iprobe 0 tap dc 0 ac 0
idrive 0 vout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 10 1g
wrdata loop_voltage.txt v(tap)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let probe_current = -i(vprobe)
wrdata loop_current.txt probe_current
alter iprobe acmag=0
alter idrive acmag=1
ac dec 40 10 1g
wrdata output_impedance.txt v(vout)
.endc
.end
