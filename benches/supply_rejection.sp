* KHOLDO supply rejection: small signal on the input at 5 mA
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m supply_ac=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vout) > operating_point.txt
ac dec 20 100 10meg
wrdata supply_response.txt v(vout)
.endc
.end
