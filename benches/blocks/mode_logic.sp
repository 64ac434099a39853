KHOLDO mode logic block testbench

* Gear integration keeps trapezoidal ringing out of the nA current averages.
.options method=gear

* TRUTH TABLE
* The inputs count through the 16 codes, one per microsecond: power_down is bit 0,
* atest_on bit 1, pass_on bit 2 and en bit 3.
vvin_tt vin_tt_src 0 dc {vdd}
rvin_tt vin_tt_src vin_tt 1
vpower_down power_down_src 0 pwl(0 0  1u 0  1.001u {vdd}  2u {vdd}  2.001u 0
+ 3u 0  3.001u {vdd}  4u {vdd}  4.001u 0  5u 0  5.001u {vdd}  6u {vdd}  6.001u 0
+ 7u 0  7.001u {vdd}  8u {vdd}  8.001u 0  9u 0  9.001u {vdd}  10u {vdd}  10.001u 0
+ 11u 0  11.001u {vdd}  12u {vdd}  12.001u 0  13u 0  13.001u {vdd}  14u {vdd}  14.001u 0
+ 15u 0  15.001u {vdd}  16u {vdd}  16.001u 0)
rpower_down power_down_src power_down 1k
vatest_on atest_on_src 0 pwl(0 0  2u 0  2.001u {vdd}  4u {vdd}  4.001u 0
+ 6u 0  6.001u {vdd}  8u {vdd}  8.001u 0  10u 0  10.001u {vdd}  12u {vdd}  12.001u 0
+ 14u 0  14.001u {vdd}  16u {vdd}  16.001u 0)
ratest_on atest_on_src atest_on 1k
vpass_on pass_on_src 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0)
rpass_on pass_on_src pass_on 1k
ven en_src 0 pwl(0 0 8u 0 8.001u {vdd} 16u {vdd} 16.001u 0)
ren en_src en 1k
xlogic_tt en pass_on atest_on power_down vin_tt 0 off off_b pass v1_low tsel tsel_b kholdo_mode_logic

* NEXT STAGE
* Test switches on their own supply, and 24 fF of bias power-down gate on off
vvin_switch vin_switch_src 0 dc {vdd}
rvin_switch vin_switch_src vin_switch 1
rv1 v1 0 1meg
rv2 v2 0 1meg
ratest atest 0 100meg
xswitches v1 v2 vin_switch 0 atest v1_low pass off_b tsel tsel_b kholdo_test_switches
xcoff off 0 cap_cmim w=4u l=4u m=1

* VIN RAMPS WITH ALL INPUTS LOW
vvin_fast vin_fast_src 0 pwl(0 0 10n 0 1.01u {vdd})
rvin_fast vin_fast_src vin_fast 1
vlow_fast low_fast_src 0 dc 0
rlow_fast low_fast_src low_fast 1k
xlogic_fast low_fast low_fast low_fast low_fast vin_fast 0 off_fast off_b_fast pass_fast v1_low_fast tsel_fast tsel_b_fast kholdo_mode_logic
rv1_fast v1_fast 0 1meg
rv2_fast v2_fast 0 1meg
ratest_fast atest_fast 0 100meg
xswitches_fast v1_fast v2_fast vin_fast 0 atest_fast v1_low_fast pass_fast off_b_fast tsel_fast tsel_b_fast kholdo_test_switches
xcoff_fast off_fast 0 cap_cmim w=4u l=4u m=1

vvin_slow vin_slow_src 0 pwl(0 0 10n 0 1.00001m {vdd})
rvin_slow vin_slow_src vin_slow 1
vlow_slow low_slow_src 0 dc 0
rlow_slow low_slow_src low_slow 1k
xlogic_slow low_slow low_slow low_slow low_slow vin_slow 0 off_slow off_b_slow pass_slow v1_low_slow tsel_slow tsel_b_slow kholdo_mode_logic
rv1_slow v1_slow 0 1meg
rv2_slow v2_slow 0 1meg
ratest_slow atest_slow 0 100meg
xswitches_slow v1_slow v2_slow vin_slow 0 atest_slow v1_low_slow pass_slow off_b_slow tsel_slow tsel_b_slow kholdo_test_switches
xcoff_slow off_slow 0 cap_cmim w=4u l=4u m=1

.control
set num_threads=1
let failures = 0
let missing = -1e30

* TRUTH TABLE
tran 1n 16u
linearize v(vin_tt) v(off) v(off_b) v(pass) v(v1_low) v(tsel) v(tsel_b) i(vvin_tt)
let vin_level = missing
let vin_level = v(vin_tt)[400]
if vin_level < -1e29
  echo "measure failed: vin_level"
  let failures = failures + 1
  let vin_level = 0
end
let level_limit = 0.1*vin_level

* Each code is judged over its window from 0.5 to 0.95 us, on the 1 ns grid.
set error_suffix = _error_v
set idle_suffix = _ivin_na
let code = 0
while code < 16
  let power_down_bit = code - 2*floor(code/2)
  let atest_on_bit = floor(code/2) - 2*floor(code/4)
  let pass_on_bit = floor(code/4) - 2*floor(code/8)
  let en_bit = floor(code/8)
  let off_bit = 1 - (1 - power_down_bit)*en_bit
  let pass_bit = (1 - off_bit)*pass_on_bit
  let v1_low_bit = off_bit + pass_bit
  let tsel_bit = (1 - off_bit)*atest_on_bit*(1 - pass_on_bit)
  let first = code*1000 + 500
  let last = code*1000 + 950
  if code < 10
    set code_name = code_0$&code
  else
    set code_name = code_$&code
  end

  let error_v = missing
  let error_v = vecmax(abs(v(off)[first,last] - off_bit*vin_level))
  let error_v = max(error_v, vecmax(abs(v(off_b)[first,last] - (1 - off_bit)*vin_level)))
  let error_v = max(error_v, vecmax(abs(v(pass)[first,last] - pass_bit*vin_level)))
  let error_v = max(error_v, vecmax(abs(v(v1_low)[first,last] - v1_low_bit*vin_level)))
  let error_v = max(error_v, vecmax(abs(v(tsel)[first,last] - tsel_bit*vin_level)))
  let error_v = max(error_v, vecmax(abs(v(tsel_b)[first,last] - (1 - tsel_bit)*vin_level)))
  if error_v < -1e29
    echo "measure failed: $code_name outputs"
    let failures = failures + 1
  else
    echo "$code_name$error_suffix = $&error_v"
    if error_v > level_limit
      let failures = failures + 1
    end
  end

  let idle_na = missing
  let idle_na = -mean(i(vvin_tt)[first,last])*1e9
  if idle_na < -1e29
    echo "measure failed: $code_name idle current"
    let failures = failures + 1
  else
    echo "$code_name$idle_suffix = $&idle_na"
    if abs(idle_na) > 50
      let failures = failures + 1
    end
  end
  let code = code + 1
end

* RAMPS
* Below about 0.8 V no gate drives its output, which is then set by leakage and by the
* gate capacitance of the switches. The outputs must therefore sit within 0.1 V of their
* power-down levels from vin = 1.0 V on, and pass and tsel must never reach 0.3 V, half
* the threshold of the switches they drive.
tran 1n 3u
let wrong = (abs(v(vin_fast) - v(off_fast)) gt 0.1) + (abs(v(off_b_fast)) gt 0.1) + (abs(v(pass_fast)) gt 0.1)
let wrong = wrong + (abs(v(vin_fast) - v(v1_low_fast)) gt 0.1) + (abs(v(tsel_fast)) gt 0.1)
let wrong = wrong + (abs(v(vin_fast) - v(tsel_b_fast)) gt 0.1)
let ramp_fast_resolve_vin_v = missing
let ramp_fast_resolve_vin_v = vecmax(v(vin_fast)*(wrong gt 0))
let ramp_fast_gate_max_v = missing
let ramp_fast_gate_max_v = max(vecmax(v(pass_fast)), vecmax(v(tsel_fast)))
if ramp_fast_resolve_vin_v < -1e29 | ramp_fast_gate_max_v < -1e29
  echo "measure failed: fast ramp"
  let failures = failures + 1
else
  echo "ramp_fast_resolve_vin_v = $&ramp_fast_resolve_vin_v"
  echo "ramp_fast_gate_max_v = $&ramp_fast_gate_max_v"
  if ramp_fast_resolve_vin_v > 1.0 | ramp_fast_gate_max_v > 0.3
    let failures = failures + 1
  end
end

tran 1u 1.1m
let wrong = (abs(v(vin_slow) - v(off_slow)) gt 0.1) + (abs(v(off_b_slow)) gt 0.1) + (abs(v(pass_slow)) gt 0.1)
let wrong = wrong + (abs(v(vin_slow) - v(v1_low_slow)) gt 0.1) + (abs(v(tsel_slow)) gt 0.1)
let wrong = wrong + (abs(v(vin_slow) - v(tsel_b_slow)) gt 0.1)
let ramp_slow_resolve_vin_v = missing
let ramp_slow_resolve_vin_v = vecmax(v(vin_slow)*(wrong gt 0))
let ramp_slow_gate_max_v = missing
let ramp_slow_gate_max_v = max(vecmax(v(pass_slow)), vecmax(v(tsel_slow)))
if ramp_slow_resolve_vin_v < -1e29 | ramp_slow_gate_max_v < -1e29
  echo "measure failed: slow ramp"
  let failures = failures + 1
else
  echo "ramp_slow_resolve_vin_v = $&ramp_slow_resolve_vin_v"
  echo "ramp_slow_gate_max_v = $&ramp_slow_gate_max_v"
  if ramp_slow_resolve_vin_v > 1.0 | ramp_slow_gate_max_v > 0.3
    let failures = failures + 1
  end
end

echo "failures = $&failures"
.endc

.end
