KHOLDO under-voltage lockout held levels

* Gear integration keeps trapezoidal ringing out of the nA current average.
.options method=gear

* Every instance has its own vin, so that each starts from its own history. The deck sets vin
* itself, since the held levels lie below every corner's supply. The last two ports of a stage
* drive the bias's off and off_b: vss and vin run it, and vin and vss hold nbias at 0 V.

* HELD BELOW THE THRESHOLDS, BIAS RUNNING
* A 100 us and a 1 us ramp from 0 V, and a fall from 3.0 V, to each level
vvin_slow_0v6 vin_slow_0v6_src 0 pwl(0 0 100u 0.6)
rvin_slow_0v6 vin_slow_0v6_src vin_slow_0v6 1
xslow_0v6 vin_slow_0v6 vin_slow_0v6 low_vin_slow_0v6 under_pass_slow_0v6 0 vin_slow_0v6 lockout_stage

vvin_slow_1v0 vin_slow_1v0_src 0 pwl(0 0 100u 1.0)
rvin_slow_1v0 vin_slow_1v0_src vin_slow_1v0 1
xslow_1v0 vin_slow_1v0 vin_slow_1v0 low_vin_slow_1v0 under_pass_slow_1v0 0 vin_slow_1v0 lockout_stage

vvin_slow_1v3 vin_slow_1v3_src 0 pwl(0 0 100u 1.3)
rvin_slow_1v3 vin_slow_1v3_src vin_slow_1v3 1
xslow_1v3 vin_slow_1v3 vin_slow_1v3 low_vin_slow_1v3 under_pass_slow_1v3 0 vin_slow_1v3 lockout_stage

vvin_fast_0v6 vin_fast_0v6_src 0 pwl(0 0 1u 0.6)
rvin_fast_0v6 vin_fast_0v6_src vin_fast_0v6 1
xfast_0v6 vin_fast_0v6 vin_fast_0v6 low_vin_fast_0v6 under_pass_fast_0v6 0 vin_fast_0v6 lockout_stage

vvin_fast_1v0 vin_fast_1v0_src 0 pwl(0 0 1u 1.0)
rvin_fast_1v0 vin_fast_1v0_src vin_fast_1v0 1
xfast_1v0 vin_fast_1v0 vin_fast_1v0 low_vin_fast_1v0 under_pass_fast_1v0 0 vin_fast_1v0 lockout_stage

vvin_fast_1v3 vin_fast_1v3_src 0 pwl(0 0 1u 1.3)
rvin_fast_1v3 vin_fast_1v3_src vin_fast_1v3 1
xfast_1v3 vin_fast_1v3 vin_fast_1v3 low_vin_fast_1v3 under_pass_fast_1v3 0 vin_fast_1v3 lockout_stage

vvin_fall_0v6 vin_fall_0v6_src 0 pwl(0 0 30u 3.0 100u 3.0 120u 0.6)
rvin_fall_0v6 vin_fall_0v6_src vin_fall_0v6 1
xfall_0v6 vin_fall_0v6 vin_fall_0v6 low_vin_fall_0v6 under_pass_fall_0v6 0 vin_fall_0v6 lockout_stage

vvin_fall_1v0 vin_fall_1v0_src 0 pwl(0 0 30u 3.0 100u 3.0 120u 1.0)
rvin_fall_1v0 vin_fall_1v0_src vin_fall_1v0 1
xfall_1v0 vin_fall_1v0 vin_fall_1v0 low_vin_fall_1v0 under_pass_fall_1v0 0 vin_fall_1v0 lockout_stage

vvin_fall_1v3 vin_fall_1v3_src 0 pwl(0 0 30u 3.0 100u 3.0 120u 1.3)
rvin_fall_1v3 vin_fall_1v3_src vin_fall_1v3 1
xfall_1v3 vin_fall_1v3 vin_fall_1v3 low_vin_fall_1v3 under_pass_fall_1v3 0 vin_fall_1v3 lockout_stage

* HELD ABOVE THE THRESHOLDS, BIAS RUNNING
vvin_slow_2v0 vin_slow_2v0_src 0 pwl(0 0 100u 2.0)
rvin_slow_2v0 vin_slow_2v0_src vin_slow_2v0 1
xslow_2v0 vin_slow_2v0 vin_slow_2v0 low_vin_slow_2v0 under_pass_slow_2v0 0 vin_slow_2v0 lockout_stage

vvin_slow_3v6 vin_slow_3v6_src 0 pwl(0 0 100u 3.6)
rvin_slow_3v6 vin_slow_3v6_src vin_slow_3v6 1
xslow_3v6 vin_slow_3v6 vin_slow_3v6 low_vin_slow_3v6 under_pass_slow_3v6 0 vin_slow_3v6 lockout_stage

* HELD WITH THE BIAS OFF
* The lockout's own off_b is high while nbias is held at 0 V, the state while the bias restarts.
vvin_off_1v3 vin_off_1v3_src 0 pwl(0 0 100u 1.3)
rvin_off_1v3 vin_off_1v3_src vin_off_1v3 1
xoff_1v3 vin_off_1v3 vin_off_1v3 low_vin_off_1v3 under_pass_off_1v3 vin_off_1v3 0 lockout_stage

vvin_off_2v0 vin_off_2v0_src 0 pwl(0 0 100u 2.0)
rvin_off_2v0 vin_off_2v0_src vin_off_2v0 1
xoff_2v0 vin_off_2v0 vin_off_2v0 low_vin_off_2v0 under_pass_off_2v0 vin_off_2v0 0 lockout_stage

vvin_off_3v6 vin_off_3v6_src 0 pwl(0 0 100u 3.6)
rvin_off_3v6 vin_off_3v6_src vin_off_3v6 1
xoff_3v6 vin_off_3v6 vin_off_3v6 low_vin_off_3v6 under_pass_off_3v6 vin_off_3v6 0 lockout_stage

* CURRENT AT 3.0 V
* The lockout's own vin pin is fed through vquiescent, so the bias is not counted.
vvin_iq vin_iq_src 0 pwl(0 0 30u 3.0)
rvin_iq vin_iq_src vin_iq 1
vquiescent vin_iq uvlo_vin_iq dc 0
xiq vin_iq uvlo_vin_iq low_vin_iq under_pass_iq 0 vin_iq lockout_stage

* STAGE UNDER TEST
* The reference comes through 1 kohm, and each output drives one gate of the mode logic.
.subckt lockout_stage vin uvlo_vin low_vin under_pass bias_off bias_off_b
vref vref_src 0 dc 0.6
rref vref_src vref 1k noisy=0
xbias vin 0 bias_off bias_off_b pbias nbias kholdo_bias
xuvlo uvlo_vin 0 vref vin nbias low_vin under_pass kholdo_uvlo
xload_low_vin low_vin_b low_vin vin 0 mode_logic_gate
xload_under_pass under_pass_b under_pass vin 0 mode_logic_gate
.ends lockout_stage

.subckt mode_logic_gate out in vin vss
xn out in vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xp out in vin vin sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
.ends mode_logic_gate

.control
set num_threads=1
let failures = 0
let missing = -1e30
tran 0.1u 400u 0 0.5u

* LEVELS AT THE END OF THE HOLD
* A high output is within 10% of vin and a low one within 10% of vss.
let hold_t = 390u

foreach tag slow_0v6 slow_1v0 slow_1v3 fast_0v6 fast_1v0 fast_1v3 fall_0v6 fall_1v0 fall_1v3 off_1v3 off_2v0 off_3v6
  let vin_end = missing
  let output_end = missing
  meas tran vin_end find v(vin_$tag) at=$&hold_t
  meas tran output_end find v(low_vin_$tag) at=$&hold_t
  if vin_end < -1e29 | output_end < -1e29
    echo "measure failed: low_vin_$tag"
    let failures = failures + 1
  else
    echo "low_vin_$tag = $&output_end"
    if output_end < 0.9*vin_end
      echo "low_vin_$tag does not read vin low"
      let failures = failures + 1
    end
  end
end

foreach tag slow_2v0 slow_3v6
  let vin_end = missing
  let output_end = missing
  meas tran vin_end find v(vin_$tag) at=$&hold_t
  meas tran output_end find v(low_vin_$tag) at=$&hold_t
  if vin_end < -1e29 | output_end < -1e29
    echo "measure failed: low_vin_$tag"
    let failures = failures + 1
  else
    echo "low_vin_$tag = $&output_end"
    if output_end > 0.1*vin_end
      echo "low_vin_$tag locks out"
      let failures = failures + 1
    end
  end
end

* Below the pass level with the bias running, under_pass must read under it at 1.3 V. At 0.6 and
* 1.0 V either state is safe, so those levels are only printed.
foreach tag slow_0v6 slow_1v0 fast_0v6 fast_1v0 fall_0v6 fall_1v0
  let output_end = missing
  meas tran output_end find v(under_pass_$tag) at=$&hold_t
  if output_end < -1e29
    echo "measure failed: under_pass_$tag"
    let failures = failures + 1
  else
    echo "under_pass_$tag = $&output_end"
  end
end

foreach tag slow_1v3 fast_1v3 fall_1v3
  let vin_end = missing
  let output_end = missing
  meas tran vin_end find v(vin_$tag) at=$&hold_t
  meas tran output_end find v(under_pass_$tag) at=$&hold_t
  if vin_end < -1e29 | output_end < -1e29
    echo "measure failed: under_pass_$tag"
    let failures = failures + 1
  else
    echo "under_pass_$tag = $&output_end"
    if output_end < 0.9*vin_end
      echo "under_pass_$tag does not read under the pass level"
      let failures = failures + 1
    end
  end
end

foreach tag slow_2v0 slow_3v6 off_1v3 off_2v0 off_3v6
  let vin_end = missing
  let output_end = missing
  meas tran vin_end find v(vin_$tag) at=$&hold_t
  meas tran output_end find v(under_pass_$tag) at=$&hold_t
  if vin_end < -1e29 | output_end < -1e29
    echo "measure failed: under_pass_$tag"
    let failures = failures + 1
  else
    echo "under_pass_$tag = $&output_end"
    if output_end > 0.1*vin_end
      echo "under_pass_$tag does not read above the pass level"
      let failures = failures + 1
    end
  end
end

* LEVELS ON THE RAMPS
* On the ramps from 0 V low_vin must read vin low from the time vin passes 0.5 V. With the bias off
* under_pass must read above the pass level from 1.0 V, since below it either state is safe and the
* output inverter has too little supply to resolve.
foreach tag slow_0v6 slow_1v0 slow_1v3 fast_0v6 fast_1v0 fast_1v3 off_1v3 off_2v0 off_3v6
  let margin = v(low_vin_$tag) - 0.9*v(vin_$tag) + 10*(v(vin_$tag) lt 0.5)
  let margin_min = missing
  meas tran margin_min min margin from=0 to=$&hold_t
  if margin_min < -1e29
    echo "measure failed: low_vin_ramp_margin_$tag"
    let failures = failures + 1
  else
    echo "low_vin_ramp_margin_$tag = $&margin_min"
    if margin_min < 0
      let failures = failures + 1
    end
    if margin_min > 5
      echo "vin never reached 0.5 V: $tag"
      let failures = failures + 1
    end
  end
end

foreach tag off_1v3 off_2v0 off_3v6
  let margin = 0.1*v(vin_$tag) - v(under_pass_$tag) + 10*(v(vin_$tag) lt 1.0)
  let margin_min = missing
  meas tran margin_min min margin from=0 to=$&hold_t
  if margin_min < -1e29
    echo "measure failed: under_pass_ramp_margin_$tag"
    let failures = failures + 1
  else
    echo "under_pass_ramp_margin_$tag = $&margin_min"
    if margin_min < 0
      let failures = failures + 1
    end
  end
end

* CURRENT
let iq = missing
meas tran iq avg i(vquiescent) from=200u to=$&hold_t
if iq < -1e29
  echo "measure failed: iq_ua"
  let failures = failures + 1
else
  let iq_ua = iq*1e6
  echo "iq_ua = $&iq_ua"
end

echo "failures = $&failures"
.endc

.end
