KHOLDO under-voltage lockout threshold sweep

.options method=gear

* SWEEP
* vin rises from 1.0 to 2.2 V and falls back at 0.2 V per 100 us, slow enough that halving the
* rate moves no threshold by more than a few mV. The deck sets vin itself, since the thresholds
* lie below every corner's supply.
vvin vin_src 0 pwl(0 0 10u 1.0 20u 1.0 620u 2.2 640u 2.2 1240u 1.0 1260u 1.0)
rvin vin_src vin 1
xstage vin low_vin under_pass lockout_stage

* STAGE UNDER TEST
* The bias runs, the reference comes through 1 kohm, and each output drives one gate of the mode
* logic.
.subckt lockout_stage vin low_vin under_pass
vref vref_src 0 dc 0.6
rref vref_src vref 1k noisy=0
xbias vin 0 0 vin pbias nbias kholdo_bias
xuvlo vin 0 vref vin nbias low_vin under_pass kholdo_uvlo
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
save v(vin) v(low_vin) v(under_pass)
tran 0.1u 1260u 0 0.5u

* EDGES
* An output's edge is where it crosses half of its own vin.
let low_vin_excess = v(low_vin) - 0.5*v(vin)
let under_pass_excess = v(under_pass) - 0.5*v(vin)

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
  meas tran rising_vin find v(vin) at=$&rising_t
end
if falling_t > 0
  meas tran falling_vin find v(vin) at=$&falling_t
end
if pass_rising_t > 0
  meas tran pass_rising_vin find v(vin) at=$&pass_rising_t
end
if pass_falling_t > 0
  meas tran pass_falling_vin find v(vin) at=$&pass_falling_t
end

* LOCKOUT THRESHOLDS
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

* PASS LEVEL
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

* CHATTER
* Once an output has crossed on a ramp, it must stay on its new side until the ramp ends. On the
* fall under_pass is watched only down to 1.3 V, reached at 1090 us, since below it either
* pass-level state is safe and the tail weakens.
let extra_edges = 0
if rising_t > 0
  let after_t = rising_t + 1u
  let excess_max = missing
  meas tran excess_max max low_vin_excess from=$&after_t to=630u
  if excess_max < -1e29
    echo "measure failed: low_vin after the rising threshold"
    let failures = failures + 1
  end
  if excess_max > 0
    let extra_edges = extra_edges + 1
  end
end
if falling_t > 0
  let after_t = falling_t + 1u
  let excess_min = -missing
  meas tran excess_min min low_vin_excess from=$&after_t to=1260u
  if excess_min > 1e29
    echo "measure failed: low_vin after the falling threshold"
    let failures = failures + 1
  end
  if excess_min < 0
    let extra_edges = extra_edges + 1
  end
end
if pass_rising_t > 0
  let after_t = pass_rising_t + 1u
  let excess_max = missing
  meas tran excess_max max under_pass_excess from=$&after_t to=630u
  if excess_max < -1e29
    echo "measure failed: under_pass after the rising pass level"
    let failures = failures + 1
  end
  if excess_max > 0
    let extra_edges = extra_edges + 1
  end
end
if pass_falling_t > 0 & pass_falling_t < 1089u
  let after_t = pass_falling_t + 1u
  let excess_min = -missing
  meas tran excess_min min under_pass_excess from=$&after_t to=1090u
  if excess_min > 1e29
    echo "measure failed: under_pass after the falling pass level"
    let failures = failures + 1
  end
  if excess_min < 0
    let extra_edges = extra_edges + 1
  end
end
echo "extra_edges = $&extra_edges"
let failures = failures + extra_edges

echo "failures = $&failures"
.endc

.end
