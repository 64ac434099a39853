KHOLDO test register alone in d_cosim

* SERIAL LINES
* sclk runs free at 10 MHz and every frame has its own 1 us slot. Within a slot,
* bit i is set at i*100 ns and clocked at i*100+40 ns, and sle rises at 800 ns,
* between the 8th and 9th clocks.
vsclk sclk_drive 0 pulse(0 {dvdd} 40n 1n 1n 39n 100n)

vsdi sdi_drive 0 pwl(0 0
* pass on 1010_00_01
+ 1000n 0 1001n {dvdd} 1100n {dvdd} 1101n 0 1200n 0 1201n {dvdd} 1300n {dvdd} 1301n 0 1700n 0 1701n {dvdd} 1800n {dvdd} 1801n 0
* atest 1010_00_10
+ 2000n 0 2001n {dvdd} 2100n {dvdd} 2101n 0 2200n 0 2201n {dvdd} 2300n {dvdd} 2301n 0 2600n 0 2601n {dvdd} 2700n {dvdd} 2701n 0
* bad key 1011_00_11
+ 3000n 0 3001n {dvdd} 3100n {dvdd} 3101n 0 3200n 0 3201n {dvdd} 3400n {dvdd} 3401n 0 3600n 0 3601n {dvdd} 3800n {dvdd} 3801n 0
* bad reserved bits 1010_01_11
+ 4000n 0 4001n {dvdd} 4100n {dvdd} 4101n 0 4200n 0 4201n {dvdd} 4300n {dvdd} 4301n 0 4500n 0 4501n {dvdd} 4800n {dvdd} 4801n 0
* power down 1010_00_11
+ 5000n 0 5001n {dvdd} 5100n {dvdd} 5101n 0 5200n 0 5201n {dvdd} 5300n {dvdd} 5301n 0 5600n 0 5601n {dvdd} 5800n {dvdd} 5801n 0
* partial frame, the first seven bits of normal
+ 6000n 0 6001n {dvdd} 6100n {dvdd} 6101n 0 6200n 0 6201n {dvdd} 6300n {dvdd} 6301n 0
* normal 1010_00_00
+ 7000n 0 7001n {dvdd} 7100n {dvdd} 7101n 0 7200n 0 7201n {dvdd} 7300n {dvdd} 7301n 0
* pass on 1010_00_01
+ 8000n 0 8001n {dvdd} 8100n {dvdd} 8101n 0 8200n 0 8201n {dvdd} 8300n {dvdd} 8301n 0 8700n 0 8701n {dvdd} 8800n {dvdd} 8801n 0
* atest 1010_00_10, then reset before sle
+ 9000n 0 9001n {dvdd} 9100n {dvdd} 9101n 0 9200n 0 9201n {dvdd} 9300n {dvdd} 9301n 0 9600n 0 9601n {dvdd} 9700n {dvdd} 9701n 0
+ )

* The partial frame loads after its 7th clock, at 6700 ns.
vsle sle_drive 0 pwl(0 0
+ 1800n 0 1801n {dvdd} 1830n {dvdd} 1831n 0 2800n 0 2801n {dvdd} 2830n {dvdd} 2831n 0
+ 3800n 0 3801n {dvdd} 3830n {dvdd} 3831n 0 4800n 0 4801n {dvdd} 4830n {dvdd} 4831n 0
+ 5800n 0 5801n {dvdd} 5830n {dvdd} 5831n 0 6700n 0 6701n {dvdd} 6730n {dvdd} 6731n 0
+ 7800n 0 7801n {dvdd} 7830n {dvdd} 7831n 0 8800n 0 8801n {dvdd} 8830n {dvdd} 8831n 0
+ 9800n 0 9801n {dvdd} 9830n {dvdd} 9831n 0)

* Power-up reset, then a reset between the last clock of a frame and its sle.
vrst rst_drive 0 pwl(0 0 200n 0 201n {dvdd} 9782n {dvdd} 9783n 0 9790n 0 9791n {dvdd})

rsclk sclk_drive sclk_pin 1k
rsdi sdi_drive sdi_pin 1k
rsle sle_drive sle_pin 1k
rrst rst_drive rst_pin 1k
csclk sclk_pin 0 20f
csdi sdi_pin 0 20f
csle sle_pin 0 20f
crst rst_pin 0 20f

* REGISTER
* d_cosim takes the module's inputs, then its outputs, each in declaration order.
ainputs [sclk_pin sdi_pin sle_pin rst_pin] [sclk sdi sle rst_n] input_bridge
aregister [sclk sdi sle rst_n] [sdo pass_on atest_on power_down] test_register
aoutputs [sdo pass_on atest_on power_down] [sdo_drive pass_on_drive atest_on_drive power_down_drive] output_bridge

.model input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model test_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kholdo_test_register.vvp"] delay=200p
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

* OUTPUT LOADS
rsdo sdo_drive sdo_out 1k
rpass_on pass_on_drive pass_on_out 1k
ratest_on atest_on_drive atest_on_out 1k
rpower_down power_down_drive power_down_out 1k
csdo sdo_out 0 10f
cpass_on pass_on_out 0 10f
catest_on atest_on_out 0 10f
cpower_down power_down_out 0 10f

vdvdd dvdd 0 {dvdd}

.control
set num_threads=1
save v(sdo_out) v(pass_on_out) v(atest_on_out) v(power_down_out) v(dvdd)
tran 1n 10u

* CHECK TABLE
* A check takes the minimum over its window where the output must be high and
* the maximum where it must be low, and passes within 10% of dvdd of the rail.
* meas returns 0 for a window past the end of the run, so such a window is not
* measured and counts as failed.
* Modes: 0 normal, 1 pass on, 2 atest, 3 power down.
set slots = ( power_up_reset pass_on_frame atest_frame bad_key_frame bad_reserved_frame power_down_frame partial_frame normal_frame pass_on_again reset_before_sle )
compose mode_after values 0 1 2 2 2 3 3 0 1 0
compose before_end values 0 795n 795n 795n 795n 795n 695n 795n 795n 780n
compose after_start values 100n 805n 805n 805n 805n 805n 705n 805n 805n 805n
set outputs = ( pass_on atest_on power_down )
set sdo_checks = ( sdo_before_eighth_clock sdo_after_eighth_clock sdo_before_reset sdo_after_reset )
compose sdo_from values 1000n 1750n 9750n 9793n
compose sdo_to values 1739n 1799n 9780n 9799n
compose sdo_expect values 0 1 1 0

let supply = v(dvdd)[0]
let stop = time[length(time) - 1]
let margin = 0.1 * supply
let failures = 0

* MODE OUTPUTS
let slot = 0
while slot < 10
  let start = slot * 1u
  let index = slot + 1
  let j = 1
  foreach out $outputs
    let phase = 0
    if slot = 0
      let phase = 1
    end
    while phase < 2
      if phase = 0
        let expect = (mode_after[slot - 1] = j)
        let from = start
        let to = start + before_end[slot]
        set edge = before
      else
        let expect = (mode_after[slot] = j)
        let from = start + after_start[slot]
        let to = start + 995n
        set edge = after
      end
      set name = {$slots[$&index]}_{$out}_{$edge}
      let {$name} = -1
      if to <= stop
        if expect
          meas tran $name min v({$out}_out) from=$&from to=$&to
        else
          meas tran $name max v({$out}_out) from=$&from to=$&to
        end
      end
      let value = {$name}
      if value = -1
        echo "$name: not measured"
        let failures = failures + 1
      else
        if abs(value - expect * supply) > margin
          let failures = failures + 1
        end
      end
      let phase = phase + 1
    end
    let j = j + 1
  end
  let slot = slot + 1
end

* SHIFT REGISTER AND RESET
let check = 0
foreach name $sdo_checks
  let expect = sdo_expect[check]
  let from = sdo_from[check]
  let to = sdo_to[check]
  let {$name} = -1
  if to <= stop
    if expect
      meas tran $name min v(sdo_out) from=$&from to=$&to
    else
      meas tran $name max v(sdo_out) from=$&from to=$&to
    end
  end
  let value = {$name}
  if value = -1
    echo "$name: not measured"
    let failures = failures + 1
  else
    if abs(value - expect * supply) > margin
      let failures = failures + 1
    end
  end
  let check = check + 1
end

echo "failures = $&failures"
.endc

.end
