* kholdo: whole analog part of the regulator

.subckt kholdo vin vss vout tap fb vref atest dvdd en pass_on atest_on power_down

* LEVEL SHIFTERS
xshift_en en dvdd vin vss en_h en_hb kholdo_level_shifter
xshift_pass pass_on dvdd vin vss pass_on_h pass_on_hb kholdo_level_shifter
xshift_atest atest_on dvdd vin vss atest_on_h atest_on_hb kholdo_level_shifter
xshift_down power_down dvdd vin vss power_down_h power_down_hb kholdo_level_shifter

* LOCKOUT, MODE LOGIC AND SWITCHES
* off takes only the bias down. hold also follows the lockout, and puts the switches and the soft
* start in their power-down state with the bias left on.
xuvlo vin vss vref off_b nbias low_vin under_pass kholdo_uvlo
xmode en_h pass_on_h atest_on_h power_down_h low_vin under_pass vin vss off off_b hold hold_b pass v1_low tsel tsel_b kholdo_mode_logic
xswitches v1 v2 vin vss atest v1_low pass hold_b tsel tsel_b kholdo_test_switches

* REGULATOR
xbias vin vss off off_b pbias nbias kholdo_bias
xcore vin vss pbias nbias vref fb v1 v2 vout kholdo_core
xpass vin v2 vout sense kholdo_pass
xlimit vin vss pbias nbias sense v2 excess kholdo_current_limit
xdivider vout tap vss kholdo_divider
xsoft_start vin vss hold hold_b tap vout kholdo_soft_start
xslew_boost vin vss pbias off v2 kholdo_slew_boost

* V1 FLOOR
* Placed last here and in the configuration's cell lists, so every other block keeps its mismatch draws.
xfloor vin vss pbias v1_low excess v1 kholdo_v1_floor

* ESTIMATED WIRE LOADS
* Nets between the core and the blocks around it; the core's own nets are loaded inside it.
cwire_pbias pbias vss 20f
cwire_nbias nbias vss 20f
cwire_v2 v2 vss 40f
cwire_vout vout vss 100f
cwire_tap tap vss 10f
cwire_sense sense vss 20f
cwire_excess excess vss 20f
cwire_low_vin low_vin vss 10f
cwire_under_pass under_pass vss 10f
cwire_hold hold vss 20f
cwire_hold_b hold_b vss 20f
.ends
