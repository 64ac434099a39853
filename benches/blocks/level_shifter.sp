KHOLDO level shifter block testbench

* Gear integration keeps trapezoidal ringing out of the nA current averages.
.options method=gear

* SWITCHING AND IDLE CURRENT
* Each shifter has its own supplies so that its currents can be read alone.
vvin_sw vin_sw_src 0 dc {vdd}
rvin_sw vin_sw_src vin_sw 1
vdvdd_sw dvdd_sw_src 0 dc {dvdd}
rdvdd_sw dvdd_sw_src dvdd_sw 1
vin_sw in_sw_src 0 pwl(0 0 2u 0 2.001u {dvdd} 5u {dvdd} 5.001u 0)
rin_sw in_sw_src in_sw 1k
xshift_sw in_sw dvdd_sw vin_sw 0 out_sw out_b_sw kholdo_level_shifter
xload_sw_a load_sw_a out_sw vin_sw 0 next_stage
xload_sw_b load_sw_b out_sw vin_sw 0 next_stage

* VIN RAMPS WITH DVDD ABSENT
vvin_fast vin_fast_src 0 pwl(0 0 10n 0 1.01u {vdd})
rvin_fast vin_fast_src vin_fast 1
vin_fast in_fast_src 0 dc 0
rin_fast in_fast_src in_fast 1k
vdvdd_fast dvdd_fast_src 0 dc 0
rdvdd_fast dvdd_fast_src dvdd_fast 1
xshift_fast in_fast dvdd_fast vin_fast 0 out_fast out_b_fast kholdo_level_shifter
xload_fast_a load_fast_a out_fast vin_fast 0 next_stage
xload_fast_b load_fast_b out_fast vin_fast 0 next_stage

vvin_slow vin_slow_src 0 pwl(0 0 10n 0 1.00001m {vdd})
rvin_slow vin_slow_src vin_slow 1
vin_slow in_slow_src 0 dc 0
rin_slow in_slow_src in_slow 1k
vdvdd_slow dvdd_slow_src 0 dc 0
rdvdd_slow dvdd_slow_src dvdd_slow 1
xshift_slow in_slow dvdd_slow vin_slow 0 out_slow out_b_slow kholdo_level_shifter
xload_slow_a load_slow_a out_slow vin_slow 0 next_stage
xload_slow_b load_slow_b out_slow vin_slow 0 next_stage

* NEXT STAGE
* out carries twice the gate load of the heaviest mode-logic input (en).
.subckt next_stage out in vin vss
xn out in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
xp out in vin vin sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.ends next_stage

.control
set num_threads=1
let failures = 0
let missing = -1e30

* SWITCHING
tran 1n 8u
let vin_level = missing
let dvdd_level = missing
meas tran vin_level find v(vin_sw) at=1u
meas tran dvdd_level find v(dvdd_sw) at=1u
if vin_level < -1e29 | dvdd_level < -1e29
  echo "measure failed: supply levels"
  let failures = failures + 1
end
let vin_half = vin_level/2
let dvdd_half = dvdd_level/2

* Propagation delay
let tpd_rise = missing
meas tran tpd_rise trig v(in_sw) val=$&dvdd_half rise=1 targ v(out_sw) val=$&vin_half rise=1
if tpd_rise < -1e29
  echo "measure failed: tpd_rise_ns"
  let failures = failures + 1
else
  let tpd_rise_ns = tpd_rise*1e9
  echo "tpd_rise_ns = $&tpd_rise_ns"
  if tpd_rise_ns > 200 | tpd_rise_ns < 0
    let failures = failures + 1
  end
end

let tpd_fall = missing
meas tran tpd_fall trig v(in_sw) val=$&dvdd_half fall=1 targ v(out_sw) val=$&vin_half fall=1
if tpd_fall < -1e29
  echo "measure failed: tpd_fall_ns"
  let failures = failures + 1
else
  let tpd_fall_ns = tpd_fall*1e9
  echo "tpd_fall_ns = $&tpd_fall_ns"
  if tpd_fall_ns > 200 | tpd_fall_ns < 0
    let failures = failures + 1
  end
end

* Output levels late in each state
let out_high_v = missing
let out_b_low_v = missing
let out_low_v = missing
let out_b_high_v = missing
meas tran out_high_v find v(out_sw) at=4.9u
meas tran out_b_low_v find v(out_b_sw) at=4.9u
meas tran out_low_v find v(out_sw) at=7.9u
meas tran out_b_high_v find v(out_b_sw) at=7.9u
if out_high_v < -1e29 | out_b_low_v < -1e29 | out_low_v < -1e29 | out_b_high_v < -1e29
  echo "measure failed: output levels"
  let failures = failures + 1
else
  if out_high_v < 0.9*vin_level | out_b_low_v > 0.1*vin_level
    let failures = failures + 1
  end
  if out_low_v > 0.1*vin_level | out_b_high_v < 0.9*vin_level
    let failures = failures + 1
  end
end

* Idle current, last microsecond of each state
let ivin_low = missing
let ivin_high = missing
let idvdd_low = missing
let idvdd_high = missing
meas tran ivin_low avg i(vvin_sw) from=1u to=2u
meas tran ivin_high avg i(vvin_sw) from=4u to=5u
meas tran idvdd_low avg i(vdvdd_sw) from=1u to=2u
meas tran idvdd_high avg i(vdvdd_sw) from=4u to=5u
if ivin_low < -1e29 | ivin_high < -1e29 | idvdd_low < -1e29 | idvdd_high < -1e29
  echo "measure failed: idle currents"
  let failures = failures + 1
else
  let ivin_out_low_na = -ivin_low*1e9
  let ivin_out_high_na = -ivin_high*1e9
  let idvdd_out_low_na = -idvdd_low*1e9
  let idvdd_out_high_na = -idvdd_high*1e9
  echo "ivin_out_low_na = $&ivin_out_low_na"
  echo "ivin_out_high_na = $&ivin_out_high_na"
  echo "idvdd_out_low_na = $&idvdd_out_low_na"
  echo "idvdd_out_high_na = $&idvdd_out_high_na"
  if abs(ivin_out_low_na) > 50 | abs(ivin_out_high_na) > 50
    let failures = failures + 1
  end
  if abs(idvdd_out_low_na) > 50 | abs(idvdd_out_high_na) > 50
    let failures = failures + 1
  end
end

* FAST RAMP
let ramp_fast_out_max_v = missing
let ramp_fast_out_end_v = missing
let ramp_fast_out_b_end_v = missing
let ramp_fast_vin_end_v = missing
meas tran ramp_fast_out_max_v max v(out_fast) from=0 to=8u
meas tran ramp_fast_out_end_v find v(out_fast) at=8u
meas tran ramp_fast_out_b_end_v find v(out_b_fast) at=8u
meas tran ramp_fast_vin_end_v find v(vin_fast) at=8u
if ramp_fast_out_max_v < -1e29 | ramp_fast_out_end_v < -1e29 | ramp_fast_out_b_end_v < -1e29 | ramp_fast_vin_end_v < -1e29
  echo "measure failed: fast ramp"
  let failures = failures + 1
else
  if ramp_fast_out_max_v > 0.1 | ramp_fast_out_end_v > 0.1
    let failures = failures + 1
  end
  if ramp_fast_out_b_end_v < 0.9*ramp_fast_vin_end_v
    let failures = failures + 1
  end
end

* SLOW RAMP
tran 100n 1.1m
let ramp_slow_out_max_v = missing
let ramp_slow_out_end_v = missing
let ramp_slow_out_b_end_v = missing
let ramp_slow_vin_end_v = missing
meas tran ramp_slow_out_max_v max v(out_slow) from=0 to=1.1m
meas tran ramp_slow_out_end_v find v(out_slow) at=1.1m
meas tran ramp_slow_out_b_end_v find v(out_b_slow) at=1.1m
meas tran ramp_slow_vin_end_v find v(vin_slow) at=1.1m
if ramp_slow_out_max_v < -1e29 | ramp_slow_out_end_v < -1e29 | ramp_slow_out_b_end_v < -1e29 | ramp_slow_vin_end_v < -1e29
  echo "measure failed: slow ramp"
  let failures = failures + 1
else
  if ramp_slow_out_max_v > 0.1 | ramp_slow_out_end_v > 0.1
    let failures = failures + 1
  end
  if ramp_slow_out_b_end_v < 0.9*ramp_slow_vin_end_v
    let failures = failures + 1
  end
end

echo "failures = $&failures"
.endc

.end
