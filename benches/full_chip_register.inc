* REGISTER
* Bench lines reach the register through 1 kohm and 20 fF, its outputs the level shifters through 1 kohm.
* The stimulus clocks sclk only for the eight periods of each frame, since a free-running clock set
* most of the time points of the run. The register's own benches clock it freely.
rsclk sclk_source sclk_pin 1k
rsdi sdi_source sdi_pin 1k
rsle sle_source sle_pin 1k
rreset reset_source reset_pin 1k
csclk sclk_pin 0 20f
csdi sdi_pin 0 20f
csle sle_pin 0 20f
creset reset_pin 0 20f
.model input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model test_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kholdo_test_register.vvp"] delay=200p
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n
ainputs [sclk_pin sdi_pin sle_pin reset_pin] [sclk sdi sle rst_n] input_bridge
aregister [sclk sdi sle rst_n] [sdo pass_on_bit atest_on_bit power_down_bit] test_register
aoutputs [sdo pass_on_bit atest_on_bit power_down_bit] [sdo_drive pass_on_drive atest_on_drive power_down_drive] output_bridge
rsdo sdo_drive sdo_pin 1k
csdo sdo_pin 0 10f
rpass pass_on_drive pass_on 1k
ratest_on atest_on_drive atest_on 1k
rdown power_down_drive power_down 1k

* ATEST PIN
* 10 pF discharged at the start of atest entry, read by the frame's 100 Mohm meter
cpin atest 0 10p
