* KHOLDO untrimmed output at 5 mA, from the regulating operating point
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m

.control
set num_threads=1
op
print v(vout) > operating_point.txt
.endc
.end
