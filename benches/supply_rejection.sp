* KHOLDO supply rejection: small signal on the input at 5 mA
.include $ROOT/spice/kholdo_core.spice
.include $ROOT/spice/kholdo.spice

.param iload=5m

xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo

* SUPPLIES AND REFERENCE
vsupply vin_source 0 dc {vdd} ac 1
rsupply vin_source vin 1
vdigital dvdd 0 {dvdd}
vreference vref_source 0 0.6
rreference vref_source vref 1k noisy=0

* CONTROLS, REGISTER IN RESET
ven en_source 0 {dvdd}
ren en_source en 1k
rpass pass_on 0 1k
ratest_on atest_on 0 1k
rdown power_down 0 1k
rmeter atest 0 100meg

* START
* The operating point gets a hint of the regulating state, since without it the solution of the whole
* regulator fails at some corners and falls back to ngspice's transient search.
.nodeset v(xdut.off)=0 v(xdut.off_b)={vdd} v(xdut.en_h)={vdd} v(xdut.en_hb)=0
+ v(xdut.pbias)={vdd-1} v(xdut.nbias)=0.8 v(xdut.v1)=0.8 v(xdut.v2)={vdd-1} v(vout)=1.2 v(tap)=0.6

* LOAD
xload vout 0 cap_cmim w=81.6u l=81.6u m=10
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 100 10meg
wrdata supply_response.txt v(vout)
.endc
.end
