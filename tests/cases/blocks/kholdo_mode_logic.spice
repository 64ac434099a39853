* Known-answer stand-in for the block bench tests: ideal truth table, 20 Mohm from vin
.subckt kholdo_mode_logic en pass_on atest_on power_down vin vss off off_b pass v1_low tsel tsel_b
Ben e vss v = 0.5*(1+tanh((v(en,vss)-0.5*v(vin,vss))*100))
Bpo p vss v = 0.5*(1+tanh((v(pass_on,vss)-0.5*v(vin,vss))*100))
Bat a vss v = 0.5*(1+tanh((v(atest_on,vss)-0.5*v(vin,vss))*100))
Bpd d vss v = 0.5*(1+tanh((v(power_down,vss)-0.5*v(vin,vss))*100))
Boff off vss v = v(vin,vss)*(1 - v(e)*(1-v(d)))
Boffb off_b vss v = v(vin,vss)*v(e)*(1-v(d))
Bpass pass vss v = v(vin,vss)*v(e)*(1-v(d))*v(p)
Bv1 v1_low vss v = v(vin,vss)*(1 - v(e)*(1-v(d))*(1-v(p)))
Btsel tsel vss v = v(vin,vss)*v(e)*(1-v(d))*v(a)*(1-v(p))
Btselb tsel_b vss v = v(vin,vss)*(1 - v(e)*(1-v(d))*v(a)*(1-v(p)))
Rleak vin vss 20meg
.ends
