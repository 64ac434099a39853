* Known-answer stand-in for the block bench tests: 50 ns RC delay (ln2 * 72.13 ns), ideal threshold at dvdd/2
.subckt kholdo_level_shifter in dvdd vin vss out out_b
Ebuf buf vss in vss 1
Rdelay buf delayed 1k
Cdelay delayed vss 72.13p
Bout out vss v = v(vin,vss)*0.5*(1+tanh((v(delayed,vss)-0.5*v(dvdd,vss))*200))
Bout_b out_b vss v = v(vin,vss) - v(out,vss)
Rleak vin vss 10meg
Rleak_d dvdd vss 100meg
.ends
