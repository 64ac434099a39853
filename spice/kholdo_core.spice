* kholdo_core: error amplifier with its compensation network

.subckt kholdo_core vin vss pbias nbias vref fb v1 v2 vout
xinput vin vss pbias vref fb v1 kholdo_input_stage
xgain vin vss nbias v1 v2 kholdo_gain_stage
xfeedforward vss v1 vout kholdo_feedforward
xcompensation v1 v2 vout vss kholdo_compensation
.ends
