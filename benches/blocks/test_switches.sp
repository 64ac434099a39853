KHOLDO test-mode switches block testbench

* Gear integration keeps trapezoidal ringing out of the nA current averages.
.options method=gear

vvin vin_src 0 dc {vdd}
rvin vin_src vin 1

* STATIC GATE LEVELS
vgate_low gate_low_src 0 dc 0
rgate_low gate_low_src gate_low 1k
vgate_high gate_high_src 0 dc {vdd}
rgate_high gate_high_src gate_high 1k

* V1 TO VSS HOLD
* The first stage is a 20 uA source with 1 Mohm, switched on once v1_low is closed.
rv1_hold v1_hold 0 1meg
iv1_hold 0 v1_hold pwl(0 0 2u 0 2.1u 20u)
ratest_hold atest_hold 0 100meg
rv2_hold v2_hold 0 1meg
xhold v1_hold v2_hold vin 0 atest_hold gate_high gate_low gate_high gate_low gate_high kholdo_test_switches

* V2 PULL-UP, PULL-DOWN AND HOLD
* One v2 switch is opened 10 ns before the other is closed.
vpass_v2 pass_v2_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10.01u 0 10.011u {vdd})
rpass_v2 pass_v2_src pass_v2 1k
voff_b_v2 off_b_v2_src 0 pwl(0 {vdd} 1.01u {vdd} 1.011u 0 10u 0 10.001u {vdd})
roff_b_v2 off_b_v2_src off_b_v2 1k
xcv2 v2_pull 0 cap_cmim w=81.6u l=81.6u m=1
iv2_pull 0 v2_pull pwl(0 0 16u 0 16.1u 20u)
rv1_pull v1_pull 0 1meg
ratest_pull atest_pull 0 100meg
xpull v1_pull v2_pull vin 0 atest_pull gate_low pass_v2 off_b_v2 gate_low gate_high kholdo_test_switches

* ATEST SETTLING
* v1 is a current source with 1 Mohm set to 0.5, 1.0 and 1.5 V, and the pin starts at 0 V
* with 10 pF and the tester's 100 Mohm.
vtsel tsel_src 0 pwl(0 0 1u 0 1.001u {vdd})
rtsel tsel_src tsel 1k
vtsel_b tsel_b_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rtsel_b tsel_b_src tsel_b 1k

iv1_050 0 v1_050 0.5u
rv1_050 v1_050 0 1meg
xcatest_050 atest_050 0 cap_cmim w=81.6u l=81.6u m=1
ratest_050 atest_050 0 100meg
rv2_050 v2_050 0 1meg
xsettle_050 v1_050 v2_050 vin 0 atest_050 gate_low gate_low gate_high tsel tsel_b kholdo_test_switches

iv1_100 0 v1_100 1u
rv1_100 v1_100 0 1meg
xcatest_100 atest_100 0 cap_cmim w=81.6u l=81.6u m=1
ratest_100 atest_100 0 100meg
rv2_100 v2_100 0 1meg
xsettle_100 v1_100 v2_100 vin 0 atest_100 gate_low gate_low gate_high tsel tsel_b kholdo_test_switches

iv1_150 0 v1_150 1.5u
rv1_150 v1_150 0 1meg
xcatest_150 atest_150 0 cap_cmim w=81.6u l=81.6u m=1
ratest_150 atest_150 0 100meg
rv2_150 v2_150 0 1meg
xsettle_150 v1_150 v2_150 vin 0 atest_150 gate_low gate_low gate_high tsel tsel_b kholdo_test_switches

* ATEST ENTRY CURRENT
* v1 is held at 0.8 V here, as the loop and Cm1 hold it, so the pin draws its largest current.
vv1_entry v1_entry_src 0 dc 0.8
rv1_entry v1_entry_src v1_entry 1k
xcatest_entry atest_entry 0 cap_cmim w=81.6u l=81.6u m=1
ratest_entry atest_entry 0 100meg
rv2_entry v2_entry 0 1meg
xentry v1_entry v2_entry vin 0 atest_entry gate_low gate_low gate_high tsel tsel_b kholdo_test_switches

* GATE AND PATH RESISTANCE
* The pin is forced 100 mV below v1 with the gate closed.
vv1_r050 v1_r050_src 0 dc 0.5
rv1_r050 v1_r050_src v1_r050 1k
vatest_r050 atest_r050_src 0 dc 0.4
ratest_r050 atest_r050_src atest_r050 1k
rv2_r050 v2_r050 0 1meg
xr050 v1_r050 v2_r050 vin 0 atest_r050 gate_low gate_low gate_high gate_high gate_low kholdo_test_switches

vv1_r100 v1_r100_src 0 dc 1.0
rv1_r100 v1_r100_src v1_r100 1k
vatest_r100 atest_r100_src 0 dc 0.9
ratest_r100 atest_r100_src atest_r100 1k
rv2_r100 v2_r100 0 1meg
xr100 v1_r100 v2_r100 vin 0 atest_r100 gate_low gate_low gate_high gate_high gate_low kholdo_test_switches

vv1_r150 v1_r150_src 0 dc 1.5
rv1_r150 v1_r150_src v1_r150 1k
vatest_r150 atest_r150_src 0 dc 1.4
ratest_r150 atest_r150_src atest_r150 1k
rv2_r150 v2_r150 0 1meg
xr150 v1_r150 v2_r150 vin 0 atest_r150 gate_low gate_low gate_high gate_high gate_low kholdo_test_switches

* OPEN SWITCHES
* Leakage and capacitance with every switch open and the pin at 0 V: v1 high with v2
* near vin, then v1 low with v2 near 0 V.
vv1_open_high v1_open_high_src 0 dc 1.5 ac 1
rv1_open_high v1_open_high_src v1_open_high 1k
vv2_open_high v2_open_high_src 0 dc {vdd - 0.2}
rv2_open_high v2_open_high_src v2_open_high 1k
vatest_open_high atest_open_high_src 0 dc 0
ratest_open_high atest_open_high_src atest_open_high 1k
xopen_high v1_open_high v2_open_high vin 0 atest_open_high gate_low gate_low gate_high gate_low gate_high kholdo_test_switches

vv1_open_low v1_open_low_src 0 dc 0.5 ac 1
rv1_open_low v1_open_low_src v1_open_low 1k
vv2_open_low v2_open_low_src 0 dc 0.2
rv2_open_low v2_open_low_src v2_open_low 1k
vatest_open_low atest_open_low_src 0 dc 0
ratest_open_low atest_open_low_src atest_open_low 1k
xopen_low v1_open_low v2_open_low vin 0 atest_open_low gate_low gate_low gate_high gate_low gate_high kholdo_test_switches

vv1_open_mid v1_open_mid_src 0 dc 1.0
rv1_open_mid v1_open_mid_src v1_open_mid 1k
vv2_open_mid v2_open_mid_src 0 dc {vdd/2} ac 1
rv2_open_mid v2_open_mid_src v2_open_mid 1k
vatest_open_mid atest_open_mid_src 0 dc 0
ratest_open_mid atest_open_mid_src atest_open_mid 1k
xopen_mid v1_open_mid v2_open_mid vin 0 atest_open_mid gate_low gate_low gate_high gate_low gate_high kholdo_test_switches

.control
set num_threads=1
let failures = 0
let missing = -1e30

* CAPACITANCE AT 1 MHZ
ac lin 1 1meg 1meg
let v1_cap_high_ff = missing
let v1_cap_low_ff = missing
let v2_cap_ff = missing
let v1_cap_high_ff = abs(imag(i(vv1_open_high)))/(2*pi*1e6)*1e15
let v1_cap_low_ff = abs(imag(i(vv1_open_low)))/(2*pi*1e6)*1e15
let v2_cap_ff = abs(imag(i(vv2_open_mid)))/(2*pi*1e6)*1e15
if v1_cap_high_ff < -1e29 | v1_cap_low_ff < -1e29 | v2_cap_ff < -1e29
  echo "measure failed: capacitance"
  let failures = failures + 1
else
  echo "v1_cap_high_ff = $&v1_cap_high_ff"
  echo "v1_cap_low_ff = $&v1_cap_low_ff"
  echo "v2_cap_ff = $&v2_cap_ff"
  if v1_cap_high_ff > 30 | v1_cap_low_ff > 30
    let failures = failures + 1
  end
end

* SWITCHING, ON A 1 NS STEP
tran 1n 20u
let vin_level = missing
meas tran vin_level find v(vin) at=0.5u
if vin_level < -1e29
  echo "measure failed: vin_level"
  let failures = failures + 1
  let vin_level = 0
end

* V1 TO VSS HOLD
let v1_hold_v = missing
meas tran v1_hold_v find v(v1_hold) at=4u
if v1_hold_v < -1e29
  echo "measure failed: v1_hold_v"
  let failures = failures + 1
else
  if v1_hold_v > 0.05
    let failures = failures + 1
  end
end

* V2 PULL-UP, PULL-DOWN AND HOLD
let up_level = vin_level - 0.05
let v2_up_time = missing
meas tran v2_up_time when v(v2_pull)=$&up_level rise=1 from=1.011u
if v2_up_time < -1e29
  echo "measure failed: v2_pull_up_us"
  let failures = failures + 1
else
  let v2_pull_up_us = (v2_up_time - 1.011u)*1e6
  echo "v2_pull_up_us = $&v2_pull_up_us"
  if v2_pull_up_us > 5
    let failures = failures + 1
  end
end

let v2_down_time = missing
meas tran v2_down_time when v(v2_pull)=0.05 fall=1 from=10.011u
if v2_down_time < -1e29
  echo "measure failed: v2_pull_down_us"
  let failures = failures + 1
else
  let v2_pull_down_us = (v2_down_time - 10.011u)*1e6
  echo "v2_pull_down_us = $&v2_pull_down_us"
  if v2_pull_down_us > 5
    let failures = failures + 1
  end
end

let v2_hold_v = missing
meas tran v2_hold_v find v(v2_pull) at=19u
if v2_hold_v < -1e29
  echo "measure failed: v2_hold_v"
  let failures = failures + 1
else
  if v2_hold_v > 0.05
    let failures = failures + 1
  end
end

* ATEST ENTRY CURRENT
* The current is read 100 ns after the gate closes, once the few fC of the gate and the
* resistor's own capacitance are charged, so that it shows the pin's 10 pF alone.
let entry_current = missing
meas tran entry_current find i(vv1_entry) at=1.1u
if entry_current < -1e29
  echo "measure failed: atest_entry_ua"
  let failures = failures + 1
else
  let atest_entry_ua = -entry_current*1e6
  echo "atest_entry_ua = $&atest_entry_ua"
  if atest_entry_ua > 5 | atest_entry_ua < 0
    let failures = failures + 1
  end
end

* SETTLING AND STATIC VALUES, ON A 100 NS STEP
tran 100n 150u

* ATEST SETTLING
set error_suffix = _error_mv
foreach level 050 100 150
  let error = missing
  let error = abs(v(atest_$level)[length(time) - 1] - v(v1_$level)[length(time) - 1])*1e3
  if error < -1e29
    echo "measure failed: tg_$level settling"
    let failures = failures + 1
  else
    echo "tg_$level$error_suffix = $&error"
    if error > 10
      let failures = failures + 1
    end
  end
end

* GATE AND PATH RESISTANCE
set gate_suffix = _gate_kohm
set path_suffix = _path_kohm
set tg_suffix = .tg
let last = length(time) - 1
foreach level 050 100 150
  let current = missing
  let current = i(vatest_r$level)[last]
  if current < -1e29
    echo "measure failed: tg_$level resistance"
    let failures = failures + 1
  else
    let gate_kohm = (v(v1_r$level)[last] - v(xr$level$tg_suffix)[last])/current/1e3
    let path_kohm = (v(v1_r$level)[last] - v(atest_r$level)[last])/current/1e3
    echo "tg_$level$gate_suffix = $&gate_kohm"
    echo "tg_$level$path_suffix = $&path_kohm"
    if gate_kohm > 20 | gate_kohm < 0
      let failures = failures + 1
    end
    if path_kohm > 250 | path_kohm < 150
      let failures = failures + 1
    end
  end
end

* OPEN SWITCH LEAKAGE
let v1_leak_high = missing
let v1_leak_low = missing
let v2_leak_high = missing
let v2_leak_low = missing
meas tran v1_leak_high avg i(vv1_open_high) from=140u to=150u
meas tran v1_leak_low avg i(vv1_open_low) from=140u to=150u
meas tran v2_leak_high avg i(vv2_open_high) from=140u to=150u
meas tran v2_leak_low avg i(vv2_open_low) from=140u to=150u
if v1_leak_high < -1e29 | v1_leak_low < -1e29 | v2_leak_high < -1e29 | v2_leak_low < -1e29
  echo "measure failed: leakage"
  let failures = failures + 1
else
  let v1_leak_high_na = -v1_leak_high*1e9
  let v1_leak_low_na = -v1_leak_low*1e9
  let v2_leak_high_na = -v2_leak_high*1e9
  let v2_leak_low_na = -v2_leak_low*1e9
  echo "v1_leak_high_na = $&v1_leak_high_na"
  echo "v1_leak_low_na = $&v1_leak_low_na"
  echo "v2_leak_high_na = $&v2_leak_high_na"
  echo "v2_leak_low_na = $&v2_leak_low_na"
  if abs(v1_leak_high_na) > 1 | abs(v1_leak_low_na) > 1
    let failures = failures + 1
  end
  if abs(v2_leak_high_na) > 1 | abs(v2_leak_low_na) > 1
    let failures = failures + 1
  end
end

echo "failures = $&failures"
.endc

.end
