KHOLDO mode logic block testbench

* Gear integration keeps trapezoidal ringing out of the nA current averages.
.options method=gear

* TRUTH TABLE
* The inputs count through the 64 codes, one per microsecond: power_down is bit 0,
* atest_on bit 1, pass_on bit 2, en bit 3, low_vin bit 4 and under_pass bit 5.
vvin_tt vin_tt_src 0 dc {vdd}
rvin_tt vin_tt_src vin_tt 1
vpower_down power_down_src 0 pulse(0 {vdd} 1u 1n 1n 0.999u 2u 32)
rpower_down power_down_src power_down 1k
vatest_on atest_on_src 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u 16)
ratest_on atest_on_src atest_on 1k
vpass_on pass_on_src 0 pulse(0 {vdd} 4u 1n 1n 3.999u 8u 8)
rpass_on pass_on_src pass_on 1k
ven en_src 0 pulse(0 {vdd} 8u 1n 1n 7.999u 16u 4)
ren en_src en 1k
vlow_vin low_vin_src 0 pulse(0 {vdd} 16u 1n 1n 15.999u 32u 2)
rlow_vin low_vin_src low_vin 1k
vunder_pass under_pass_src 0 pulse(0 {vdd} 32u 1n 1n 31.999u 64u 1)
runder_pass under_pass_src under_pass 1k
xlogic_tt en pass_on atest_on power_down low_vin under_pass vin_tt 0
+ off off_b hold hold_b pass v1_low tsel tsel_b kholdo_mode_logic

* NEXT STAGE
* Test switches on their own supply. The bias and the soft start are their gate capacitance
* at tt as .ac reads it: 49 fF on off, 2.5 fF on off_b, 68 fF on hold and 4 fF on hold_b.
vvin_switch vin_switch_src 0 dc {vdd}
rvin_switch vin_switch_src vin_switch 1
rv1 v1 0 1meg
rv2 v2 0 1meg
ratest atest 0 100meg
xswitches v1 v2 vin_switch 0 atest v1_low pass hold_b tsel tsel_b kholdo_test_switches
xcoff off 0 cap_cmim w=5.7u l=5.7u m=1
xcoff_b off_b 0 cap_cmim w=1.3u l=1.3u m=1
xchold hold 0 cap_cmim w=6.7u l=6.7u m=1
xchold_b hold_b 0 cap_cmim w=1.6u l=1.6u m=1

* VIN RAMPS
* Every input low, then en, low_vin and under_pass following vin from the start, as their
* level shifter and the lockout give them.
vvin_fast vin_fast_src 0 pwl(0 0 10n 0 1.01u {vdd})
rvin_fast vin_fast_src vin_fast 1
vlow_fast low_fast_src 0 dc 0
rlow_fast low_fast_src low_fast 1k
xlogic_fast low_fast low_fast low_fast low_fast low_fast low_fast vin_fast 0
+ off_fast off_b_fast hold_fast hold_b_fast pass_fast v1_low_fast tsel_fast tsel_b_fast kholdo_mode_logic
rv1_fast v1_fast 0 1meg
rv2_fast v2_fast 0 1meg
ratest_fast atest_fast 0 100meg
xswitches_fast v1_fast v2_fast vin_fast 0 atest_fast v1_low_fast pass_fast hold_b_fast tsel_fast tsel_b_fast kholdo_test_switches
xcoff_fast off_fast 0 cap_cmim w=5.7u l=5.7u m=1
xcoff_b_fast off_b_fast 0 cap_cmim w=1.3u l=1.3u m=1
xchold_fast hold_fast 0 cap_cmim w=6.7u l=6.7u m=1
xchold_b_fast hold_b_fast 0 cap_cmim w=1.6u l=1.6u m=1

vvin_slow vin_slow_src 0 pwl(0 0 10n 0 1.00001m {vdd})
rvin_slow vin_slow_src vin_slow 1
vlow_slow low_slow_src 0 dc 0
rlow_slow low_slow_src low_slow 1k
xlogic_slow low_slow low_slow low_slow low_slow low_slow low_slow vin_slow 0
+ off_slow off_b_slow hold_slow hold_b_slow pass_slow v1_low_slow tsel_slow tsel_b_slow kholdo_mode_logic
rv1_slow v1_slow 0 1meg
rv2_slow v2_slow 0 1meg
ratest_slow atest_slow 0 100meg
xswitches_slow v1_slow v2_slow vin_slow 0 atest_slow v1_low_slow pass_slow hold_b_slow tsel_slow tsel_b_slow kholdo_test_switches
xcoff_slow off_slow 0 cap_cmim w=5.7u l=5.7u m=1
xcoff_b_slow off_b_slow 0 cap_cmim w=1.3u l=1.3u m=1
xchold_slow hold_slow 0 cap_cmim w=6.7u l=6.7u m=1
xchold_b_slow hold_b_slow 0 cap_cmim w=1.6u l=1.6u m=1

vvin_locked_fast vin_locked_fast_src 0 pwl(0 0 10n 0 1.01u {vdd})
rvin_locked_fast vin_locked_fast_src vin_locked_fast 1
rhigh_locked_fast vin_locked_fast high_locked_fast 1k
vlow_locked_fast low_locked_fast_src 0 dc 0
rlow_locked_fast low_locked_fast_src low_locked_fast 1k
xlogic_locked_fast high_locked_fast low_locked_fast low_locked_fast low_locked_fast high_locked_fast high_locked_fast
+ vin_locked_fast 0 off_locked_fast off_b_locked_fast hold_locked_fast hold_b_locked_fast pass_locked_fast
+ v1_low_locked_fast tsel_locked_fast tsel_b_locked_fast kholdo_mode_logic
rv1_locked_fast v1_locked_fast 0 1meg
rv2_locked_fast v2_locked_fast 0 1meg
ratest_locked_fast atest_locked_fast 0 100meg
xswitches_locked_fast v1_locked_fast v2_locked_fast vin_locked_fast 0 atest_locked_fast v1_low_locked_fast
+ pass_locked_fast hold_b_locked_fast tsel_locked_fast tsel_b_locked_fast kholdo_test_switches
xcoff_locked_fast off_locked_fast 0 cap_cmim w=5.7u l=5.7u m=1
xcoff_b_locked_fast off_b_locked_fast 0 cap_cmim w=1.3u l=1.3u m=1
xchold_locked_fast hold_locked_fast 0 cap_cmim w=6.7u l=6.7u m=1
xchold_b_locked_fast hold_b_locked_fast 0 cap_cmim w=1.6u l=1.6u m=1

vvin_locked_slow vin_locked_slow_src 0 pwl(0 0 10n 0 1.00001m {vdd})
rvin_locked_slow vin_locked_slow_src vin_locked_slow 1
rhigh_locked_slow vin_locked_slow high_locked_slow 1k
vlow_locked_slow low_locked_slow_src 0 dc 0
rlow_locked_slow low_locked_slow_src low_locked_slow 1k
xlogic_locked_slow high_locked_slow low_locked_slow low_locked_slow low_locked_slow high_locked_slow high_locked_slow
+ vin_locked_slow 0 off_locked_slow off_b_locked_slow hold_locked_slow hold_b_locked_slow pass_locked_slow
+ v1_low_locked_slow tsel_locked_slow tsel_b_locked_slow kholdo_mode_logic
rv1_locked_slow v1_locked_slow 0 1meg
rv2_locked_slow v2_locked_slow 0 1meg
ratest_locked_slow atest_locked_slow 0 100meg
xswitches_locked_slow v1_locked_slow v2_locked_slow vin_locked_slow 0 atest_locked_slow v1_low_locked_slow
+ pass_locked_slow hold_b_locked_slow tsel_locked_slow tsel_b_locked_slow kholdo_test_switches
xcoff_locked_slow off_locked_slow 0 cap_cmim w=5.7u l=5.7u m=1
xcoff_b_locked_slow off_b_locked_slow 0 cap_cmim w=1.3u l=1.3u m=1
xchold_locked_slow hold_locked_slow 0 cap_cmim w=6.7u l=6.7u m=1
xchold_b_locked_slow hold_b_locked_slow 0 cap_cmim w=1.6u l=1.6u m=1

.control
set num_threads=1
let failures = 0
let missing = -1e30

* off is high in the ramps with every input low, and low in those with en high.
let off_level_fast = 1
let off_level_slow = 1
let off_level_locked_fast = 0
let off_level_locked_slow = 0

* TRUTH TABLE
tran 10n 64u
let end_time = missing
let end_time = time[length(time) - 1]
if end_time < 63.99e-6
  echo "measure failed: the truth table run stopped at $&end_time s"
  let failures = failures + 1
end

* V2 NEVER TIED BOTH WAYS
* The gate drive that the two v2 switches share is the smaller of v(pass) and vin - v(hold_b).
* It is read on every time step of the run, input edges included, and must stay under 0.3 V,
* half the threshold of the switches.
let pull_down = v(pass)
let pull_up = v(vin_tt) - v(hold_b)
let v2_both_on_v = missing
let v2_both_on_v = vecmax(0.5*(pull_down + pull_up - abs(pull_down - pull_up)))
if v2_both_on_v < -1e29
  echo "measure failed: v2_both_on_v"
  let failures = failures + 1
else
  echo "v2_both_on_v = $&v2_both_on_v"
  if v2_both_on_v > 0.3
    let failures = failures + 1
  end
end

linearize v(vin_tt) v(off) v(off_b) v(hold) v(hold_b) v(pass) v(v1_low) v(tsel) v(tsel_b) i(vvin_tt)
let vin_level = missing
let vin_level = v(vin_tt)[40]
if vin_level < -1e29
  echo "measure failed: vin_level"
  let failures = failures + 1
  let vin_level = 0
end
let level_limit = 0.1*vin_level

* Each code is judged over its window from 0.5 to 0.95 us, on the 10 ns grid.
set error_suffix = _error_v
set idle_suffix = _ivin_na
let code = 0
while code < 64
  let power_down_bit = code - 2*floor(code/2)
  let atest_on_bit = floor(code/2) - 2*floor(code/4)
  let pass_on_bit = floor(code/4) - 2*floor(code/8)
  let en_bit = floor(code/8) - 2*floor(code/16)
  let low_vin_bit = floor(code/16) - 2*floor(code/32)
  let under_pass_bit = floor(code/32)
  let off_bit = 1 - (1 - power_down_bit)*en_bit
  let pass_bit = (1 - off_bit)*pass_on_bit*under_pass_bit
  let hold_bit = 1 - (1 - off_bit)*(1 - low_vin_bit*(1 - pass_bit))
  let v1_low_bit = 1 - (1 - hold_bit)*(1 - pass_bit)
  let tsel_bit = (1 - hold_bit)*atest_on_bit*(1 - pass_on_bit)
  let first = code*100 + 50
  let last = code*100 + 95
  if code < 10
    set code_name = code_0$&code
  else
    set code_name = code_$&code
  end

  let error_v = missing
  let error_v = vecmax(abs(v(off)[first,last] - off_bit*vin_level))
  let error_v = max(error_v, vecmax(abs(v(off_b)[first,last] - (1 - off_bit)*vin_level)))
  let error_v = max(error_v, vecmax(abs(v(hold)[first,last] - hold_bit*vin_level)))
  let error_v = max(error_v, vecmax(abs(v(hold_b)[first,last] - (1 - hold_bit)*vin_level)))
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
* levels from vin = 1.0 V on, and pass and tsel must never reach 0.3 V, half the threshold
* of the switches they drive.
set resolve_suffix = _resolve_vin_v
set gate_suffix = _gate_max_v

* The truth table's inputs are held low from here on, so that its cell adds no edges.
alter @vpower_down[pulse] = [ 0 0 1u 1n 1n 0.999u 2u 32 ]
alter @vatest_on[pulse] = [ 0 0 2u 1n 1n 1.999u 4u 16 ]
alter @vpass_on[pulse] = [ 0 0 4u 1n 1n 3.999u 8u 8 ]
alter @ven[pulse] = [ 0 0 8u 1n 1n 7.999u 16u 4 ]
alter @vlow_vin[pulse] = [ 0 0 16u 1n 1n 15.999u 32u 2 ]
alter @vunder_pass[pulse] = [ 0 0 32u 1n 1n 31.999u 64u 1 ]

tran 1n 3u
let end_time = missing
let end_time = time[length(time) - 1]
if end_time < 2.999e-6
  echo "measure failed: the fast ramp run stopped at $&end_time s"
  let failures = failures + 1
end
foreach ramp fast locked_fast
  let off_level = off_level_$ramp
  let supply = v(vin_$ramp)
  let wrong = (abs(supply*off_level - v(off_$ramp)) gt 0.1) + (abs(supply*(1 - off_level) - v(off_b_$ramp)) gt 0.1)
  let wrong = wrong + (abs(supply - v(hold_$ramp)) gt 0.1) + (abs(v(hold_b_$ramp)) gt 0.1) + (abs(v(pass_$ramp)) gt 0.1)
  let wrong = wrong + (abs(supply - v(v1_low_$ramp)) gt 0.1) + (abs(v(tsel_$ramp)) gt 0.1)
  let wrong = wrong + (abs(supply - v(tsel_b_$ramp)) gt 0.1)
  let resolve_vin_v = missing
  let resolve_vin_v = vecmax(supply*(wrong gt 0))
  let gate_max_v = missing
  let gate_max_v = max(vecmax(v(pass_$ramp)), vecmax(v(tsel_$ramp)))
  if resolve_vin_v < -1e29 | gate_max_v < -1e29
    echo "measure failed: $ramp ramp"
    let failures = failures + 1
  else
    echo "ramp_$ramp$resolve_suffix = $&resolve_vin_v"
    echo "ramp_$ramp$gate_suffix = $&gate_max_v"
    if resolve_vin_v > 1.0 | gate_max_v > 0.3
      let failures = failures + 1
    end
  end
end

tran 1u 1.1m
let end_time = missing
let end_time = time[length(time) - 1]
if end_time < 1.0999e-3
  echo "measure failed: the slow ramp run stopped at $&end_time s"
  let failures = failures + 1
end
foreach ramp slow locked_slow
  let off_level = off_level_$ramp
  let supply = v(vin_$ramp)
  let wrong = (abs(supply*off_level - v(off_$ramp)) gt 0.1) + (abs(supply*(1 - off_level) - v(off_b_$ramp)) gt 0.1)
  let wrong = wrong + (abs(supply - v(hold_$ramp)) gt 0.1) + (abs(v(hold_b_$ramp)) gt 0.1) + (abs(v(pass_$ramp)) gt 0.1)
  let wrong = wrong + (abs(supply - v(v1_low_$ramp)) gt 0.1) + (abs(v(tsel_$ramp)) gt 0.1)
  let wrong = wrong + (abs(supply - v(tsel_b_$ramp)) gt 0.1)
  let resolve_vin_v = missing
  let resolve_vin_v = vecmax(supply*(wrong gt 0))
  let gate_max_v = missing
  let gate_max_v = max(vecmax(v(pass_$ramp)), vecmax(v(tsel_$ramp)))
  if resolve_vin_v < -1e29 | gate_max_v < -1e29
    echo "measure failed: $ramp ramp"
    let failures = failures + 1
  else
    echo "ramp_$ramp$resolve_suffix = $&resolve_vin_v"
    echo "ramp_$ramp$gate_suffix = $&gate_max_v"
    if resolve_vin_v > 1.0 | gate_max_v > 0.3
      let failures = failures + 1
    end
  end
end

echo "failures = $&failures"
.endc

.end
