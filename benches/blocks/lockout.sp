KHOLDO under-voltage lockout block testbench

* Gear integration keeps trapezoidal ringing out of the nA current averages.
.options method=gear

* Every instance has its own vin, so that each starts from its own history. The deck sets vin
* itself, since the thresholds lie below every corner's supply.

* THRESHOLD SWEEP
* vin rises from 1.0 to 2.2 V and falls back at 0.2 V per 100 us, slow enough that halving the
* rate moves no threshold by more than a few mV.
vvin_sweep vin_sweep_src 0 pwl(0 0 10u 1.0 20u 1.0 620u 2.2 640u 2.2 1240u 1.0 1260u 1.0)
rvin_sweep vin_sweep_src vin_sweep 1
xsweep vin_sweep vin_sweep low_vin_sweep under_pass_sweep lockout_stage

* HELD BELOW THE THRESHOLDS
* A 100 us and a 1 us ramp from 0 V, and a fall from 3.0 V, to each level
vvin_slow_0v6 vin_slow_0v6_src 0 pwl(0 0 100u 0.6)
rvin_slow_0v6 vin_slow_0v6_src vin_slow_0v6 1
xslow_0v6 vin_slow_0v6 vin_slow_0v6 low_vin_slow_0v6 under_pass_slow_0v6 lockout_stage

vvin_slow_1v0 vin_slow_1v0_src 0 pwl(0 0 100u 1.0)
rvin_slow_1v0 vin_slow_1v0_src vin_slow_1v0 1
xslow_1v0 vin_slow_1v0 vin_slow_1v0 low_vin_slow_1v0 under_pass_slow_1v0 lockout_stage

vvin_slow_1v3 vin_slow_1v3_src 0 pwl(0 0 100u 1.3)
rvin_slow_1v3 vin_slow_1v3_src vin_slow_1v3 1
xslow_1v3 vin_slow_1v3 vin_slow_1v3 low_vin_slow_1v3 under_pass_slow_1v3 lockout_stage

vvin_fast_0v6 vin_fast_0v6_src 0 pwl(0 0 1u 0.6)
rvin_fast_0v6 vin_fast_0v6_src vin_fast_0v6 1
xfast_0v6 vin_fast_0v6 vin_fast_0v6 low_vin_fast_0v6 under_pass_fast_0v6 lockout_stage

vvin_fast_1v0 vin_fast_1v0_src 0 pwl(0 0 1u 1.0)
rvin_fast_1v0 vin_fast_1v0_src vin_fast_1v0 1
xfast_1v0 vin_fast_1v0 vin_fast_1v0 low_vin_fast_1v0 under_pass_fast_1v0 lockout_stage

vvin_fast_1v3 vin_fast_1v3_src 0 pwl(0 0 1u 1.3)
rvin_fast_1v3 vin_fast_1v3_src vin_fast_1v3 1
xfast_1v3 vin_fast_1v3 vin_fast_1v3 low_vin_fast_1v3 under_pass_fast_1v3 lockout_stage

vvin_fall_0v6 vin_fall_0v6_src 0 pwl(0 0 30u 3.0 100u 3.0 120u 0.6)
rvin_fall_0v6 vin_fall_0v6_src vin_fall_0v6 1
xfall_0v6 vin_fall_0v6 vin_fall_0v6 low_vin_fall_0v6 under_pass_fall_0v6 lockout_stage

vvin_fall_1v0 vin_fall_1v0_src 0 pwl(0 0 30u 3.0 100u 3.0 120u 1.0)
rvin_fall_1v0 vin_fall_1v0_src vin_fall_1v0 1
xfall_1v0 vin_fall_1v0 vin_fall_1v0 low_vin_fall_1v0 under_pass_fall_1v0 lockout_stage

vvin_fall_1v3 vin_fall_1v3_src 0 pwl(0 0 30u 3.0 100u 3.0 120u 1.3)
rvin_fall_1v3 vin_fall_1v3_src vin_fall_1v3 1
xfall_1v3 vin_fall_1v3 vin_fall_1v3 low_vin_fall_1v3 under_pass_fall_1v3 lockout_stage

* HELD ABOVE THE THRESHOLDS
vvin_slow_2v0 vin_slow_2v0_src 0 pwl(0 0 100u 2.0)
rvin_slow_2v0 vin_slow_2v0_src vin_slow_2v0 1
xslow_2v0 vin_slow_2v0 vin_slow_2v0 low_vin_slow_2v0 under_pass_slow_2v0 lockout_stage

vvin_slow_3v6 vin_slow_3v6_src 0 pwl(0 0 100u 3.6)
rvin_slow_3v6 vin_slow_3v6_src vin_slow_3v6 1
xslow_3v6 vin_slow_3v6 vin_slow_3v6 low_vin_slow_3v6 under_pass_slow_3v6 lockout_stage

* CURRENT AT 3.0 V
* The lockout's own vin pin is fed through vquiescent, so the bias is not counted.
vvin_iq vin_iq_src 0 pwl(0 0 30u 3.0)
rvin_iq vin_iq_src vin_iq 1
vquiescent vin_iq uvlo_vin_iq dc 0
xiq vin_iq uvlo_vin_iq low_vin_iq under_pass_iq lockout_stage

* STAGE UNDER TEST
* The bias is enabled, the reference comes through 1 kohm, and each output drives one gate of the
* mode logic.
.subckt lockout_stage vin uvlo_vin low_vin under_pass
vref vref_src 0 dc 0.6
rref vref_src vref 1k noisy=0
xbias vin 0 0 vin pbias nbias kholdo_bias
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
tran 0.1u 1260u 0 0.5u

* THRESHOLDS
* An output's edge is where it crosses half of its own vin.
let low_vin_excess = v(low_vin_sweep) - 0.5*v(vin_sweep)
let under_pass_excess = v(under_pass_sweep) - 0.5*v(vin_sweep)

let rising_t = missing
let falling_t = missing
let pass_rising_t = missing
let pass_falling_t = missing
meas tran rising_t when low_vin_excess=0 fall=1 from=20u to=630u
meas tran falling_t when low_vin_excess=0 rise=1 from=630u to=1260u
meas tran pass_rising_t when under_pass_excess=0 fall=1 from=20u to=630u
meas tran pass_falling_t when under_pass_excess=0 rise=1 from=630u to=1260u

let rising_vin = missing
let falling_vin = missing
let pass_rising_vin = missing
let pass_falling_vin = missing
if rising_t > 0
  meas tran rising_vin find v(vin_sweep) at=$&rising_t
end
if falling_t > 0
  meas tran falling_vin find v(vin_sweep) at=$&falling_t
end
if pass_rising_t > 0
  meas tran pass_rising_vin find v(vin_sweep) at=$&pass_rising_t
end
if pass_falling_t > 0
  meas tran pass_falling_vin find v(vin_sweep) at=$&pass_falling_t
end

if rising_vin < -1e29
  echo "measure failed: rising_v"
  let failures = failures + 1
else
  echo "rising_v = $&rising_vin"
end
if falling_vin < -1e29
  echo "measure failed: falling_v"
  let failures = failures + 1
else
  echo "falling_v = $&falling_vin"
end
if rising_vin > -1e29 & falling_vin > -1e29
  let hysteresis_v = rising_vin - falling_vin
  echo "hysteresis_v = $&hysteresis_v"
end

if pass_rising_vin < -1e29
  echo "measure failed: pass_rising_v"
  let failures = failures + 1
else
  echo "pass_rising_v = $&pass_rising_vin"
end
if pass_falling_vin < -1e29
  echo "measure failed: pass_falling_v"
  let failures = failures + 1
else
  echo "pass_falling_v = $&pass_falling_vin"
end
if pass_rising_vin > -1e29 & pass_falling_vin > -1e29
  let pass_level_low_v = pass_rising_vin
  let pass_level_high_v = pass_falling_vin
  if pass_falling_vin < pass_rising_vin
    let pass_level_low_v = pass_falling_vin
    let pass_level_high_v = pass_rising_vin
  end
  echo "pass_level_low_v = $&pass_level_low_v"
  echo "pass_level_high_v = $&pass_level_high_v"
end

* Chatter: once an output has crossed on a ramp, it must stay on its new side until the ramp ends.
let extra_edges = 0
if rising_t > 0
  let after_t = rising_t + 1u
  let excess_max = missing
  meas tran excess_max max low_vin_excess from=$&after_t to=630u
  if excess_max > 0
    let extra_edges = extra_edges + 1
  end
end
if falling_t > 0
  let after_t = falling_t + 1u
  let excess_min = missing
  meas tran excess_min min low_vin_excess from=$&after_t to=1260u
  if excess_min < 0
    let extra_edges = extra_edges + 1
  end
end
if pass_rising_t > 0
  let after_t = pass_rising_t + 1u
  let excess_max = missing
  meas tran excess_max max under_pass_excess from=$&after_t to=630u
  if excess_max > 0
    let extra_edges = extra_edges + 1
  end
end
if pass_falling_t > 0
  let after_t = pass_falling_t + 1u
  let excess_min = missing
  meas tran excess_min min under_pass_excess from=$&after_t to=1260u
  if excess_min < 0
    let extra_edges = extra_edges + 1
  end
end
echo "extra_edges = $&extra_edges"
let failures = failures + extra_edges

* HELD LEVELS
* Below the thresholds both outputs must stay within 10% of vin at the end of every hold, and on
* the ramps from 0 V from the time vin passes 0.5 V. Above them both must be within 10% of vss.
foreach tag slow_0v6 slow_1v0 slow_1v3 fast_0v6 fast_1v0 fast_1v3 fall_0v6 fall_1v0 fall_1v3
  let vin_end = missing
  let low_vin_end = missing
  let under_pass_end = missing
  meas tran vin_end find v(vin_$tag) at=1250u
  meas tran low_vin_end find v(low_vin_$tag) at=1250u
  meas tran under_pass_end find v(under_pass_$tag) at=1250u
  if vin_end < -1e29 | low_vin_end < -1e29 | under_pass_end < -1e29
    echo "measure failed: held levels $tag"
    let failures = failures + 1
  else
    echo "low_vin_$tag = $&low_vin_end"
    echo "under_pass_$tag = $&under_pass_end"
    if low_vin_end < 0.9*vin_end
      let failures = failures + 1
    end
    if under_pass_end < 0.9*vin_end
      let failures = failures + 1
    end
  end
end

foreach tag slow_0v6 slow_1v0 slow_1v3 fast_0v6 fast_1v0 fast_1v3
  let low_vin_margin = v(low_vin_$tag) - 0.9*v(vin_$tag) + 10*(v(vin_$tag) lt 0.5)
  let under_pass_margin = v(under_pass_$tag) - 0.9*v(vin_$tag) + 10*(v(vin_$tag) lt 0.5)
  let low_vin_margin_min = missing
  let under_pass_margin_min = missing
  meas tran low_vin_margin_min min low_vin_margin from=0 to=1250u
  meas tran under_pass_margin_min min under_pass_margin from=0 to=1250u
  if low_vin_margin_min < -1e29 | under_pass_margin_min < -1e29
    echo "measure failed: ramp margins $tag"
    let failures = failures + 1
  else
    echo "low_vin_ramp_margin_$tag = $&low_vin_margin_min"
    echo "under_pass_ramp_margin_$tag = $&under_pass_margin_min"
    if low_vin_margin_min < 0
      let failures = failures + 1
    end
    if under_pass_margin_min < 0
      let failures = failures + 1
    end
  end
  if low_vin_margin_min > 5 | under_pass_margin_min > 5
    echo "vin never reached 0.5 V: $tag"
    let failures = failures + 1
  end
end

foreach tag slow_2v0 slow_3v6
  let vin_end = missing
  let low_vin_end = missing
  let under_pass_end = missing
  meas tran vin_end find v(vin_$tag) at=1250u
  meas tran low_vin_end find v(low_vin_$tag) at=1250u
  meas tran under_pass_end find v(under_pass_$tag) at=1250u
  if vin_end < -1e29 | low_vin_end < -1e29 | under_pass_end < -1e29
    echo "measure failed: held levels $tag"
    let failures = failures + 1
  else
    echo "low_vin_$tag = $&low_vin_end"
    echo "under_pass_$tag = $&under_pass_end"
    if low_vin_end > 0.1*vin_end
      let failures = failures + 1
    end
    if under_pass_end > 0.1*vin_end
      let failures = failures + 1
    end
  end
end

* CURRENT
let iq = missing
meas tran iq avg i(vquiescent) from=300u to=1250u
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
