* LEVELS ABOVE THE LEAF CELLS
.include $ROOT/spice/kholdo_core.spice
.include $ROOT/spice/kholdo.spice

* SETTINGS
* A deck that drives a source or a load of its own clears the matching switch here and states the
* element under the same name. A deck's own .param lines come after this file and override these.
.param target=1.2 supply_ac=0 reference_ac=0 vin_start={vdd}
.param steady_supply=1 steady_dvdd=1 steady_enable=1 register_reset=1 regulating_hint=1
.param steady_load=1 resistive_load=0

* SUPPLIES AND REFERENCE
.if (steady_supply)
vsupply vin_source 0 dc {vdd} ac {supply_ac}
.endif
rsupply vin_source vin 1
.if (steady_dvdd)
vdigital dvdd 0 {dvdd}
.endif
vreference vref_source 0 dc 0.6 ac {reference_ac}
rreference vref_source vref 1k noisy=0

* CONTROLS
.if (steady_enable)
ven en_source 0 {dvdd}
.endif
ren en_source en 1k
.if (register_reset)
rpass pass_on 0 1k
ratest_on atest_on 0 1k
rdown power_down 0 1k
.endif
rmeter atest 0 100meg

* START
* The operating point gets a hint of the regulating state, since without it the solution of the whole
* regulator fails at some corners and falls back to ngspice's transient search. A bench that starts
* off or unpowered clears regulating_hint.
* Every logic node is hinted at its rail: the mode logic, the level shifters, the soft start's latch,
* the bias start-up and the lockout's comparator outputs. Left at 0 V, the nodes that sit at vin
* made Newton swing them through their gates' high gain, and the solution failed for some mismatch
* samples.
* Of the slew boost only the coupled node is hinted, since hints on its gate stack made the
* solution fail at slow_cold.
.if (regulating_hint)
.nodeset v(xdut.off)=0 v(xdut.off_b)={vin_start} v(xdut.hold)=0 v(xdut.hold_b)={vin_start}
+ v(xdut.low_vin)=0 v(xdut.under_pass)=0 v(xdut.v1_low)=0 v(xdut.en_h)={vin_start} v(xdut.en_hb)=0
+ v(xdut.pbias)={vin_start-1} v(xdut.nbias)=0.8 v(xdut.v1)=0.8 v(xdut.v2)={vin_start-1} v(vout)=1.2 v(tap)=0.6
+ v(xdut.xslew_boost.coupled)=0.5
+ v(xdut.pass)=0 v(xdut.tsel)=0 v(xdut.tsel_b)={vin_start}
+ v(xdut.pass_on_h)=0 v(xdut.pass_on_hb)={vin_start} v(xdut.xshift_pass.in_b)={dvdd}
+ v(xdut.atest_on_h)=0 v(xdut.atest_on_hb)={vin_start} v(xdut.xshift_atest.in_b)={dvdd}
+ v(xdut.power_down_h)=0 v(xdut.power_down_hb)={vin_start} v(xdut.xshift_down.in_b)={dvdd}
+ v(xdut.xmode.admit_b)={vin_start} v(xdut.xmode.locked_b)={vin_start} v(xdut.xmode.pass_b)={vin_start}
+ v(xdut.xmode.pd_b)={vin_start} v(xdut.xmode.pass_on_b)={vin_start}
+ v(xdut.xsoft_start.armed)=0 v(xdut.xsoft_start.disarmed)={vin_start} v(xdut.xsoft_start.ramp)=0
+ v(xdut.xsoft_start.decayed)={vin_start} v(xdut.xsoft_start.top)={vin_start} v(xdut.xbias.started)={vin_start}
+ v(xdut.xuvlo.lock_ok)={vin_start} v(xdut.xuvlo.pass_ok)={vin_start}
.endif

* LOAD
* 100 pF on chip, and iload as a current or, with resistive_load, as the resistor that draws it at
* the target. Mismatch samples draw in the order of the instances, so a deck instantiates xdut before
* it includes this file, and the regulator keeps its draws whatever the bench.
xload vout 0 cap_cmim w=81.6u l=81.6u m=10
.if (steady_load)
.if (resistive_load)
rload vout 0 {target/iload}
.else
iload vout 0 {iload}
.endif
.endif
