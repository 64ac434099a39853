* kholdo_core: error amplifier with its compensation network

.subckt kholdo_core vin vss pbias nbias vref fb v1 v2 vout
xinput vin vss pbias vref fb v1 kholdo_input_stage
xgain vin vss nbias v1 v2 kholdo_gain_stage
xfeedforward vss v1 vout kholdo_feedforward
xcompensation v1 v2 vout vss kholdo_compensation

* ESTIMATED WIRE LOADS
* Removed once the core is drawn and extracted.
cwire_v1 v1 vss 15f
cwire_v2 v2 vss 20f
cwire_fb fb vss 10f
cwire_vout vout vss 30f
.ends
