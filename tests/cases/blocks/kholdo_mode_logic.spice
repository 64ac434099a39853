* Known-answer stand-in for the block bench tests: ideal truth table, 20 Mohm from vin, and pass and
* hold that each wait for the other to fall
.subckt kholdo_mode_logic en pass_on atest_on power_down low_vin under_pass vin vss off off_b hold hold_b pass v1_low tsel tsel_b
Ben e vss v = 0.5*(1+tanh((v(en,vss)-0.5*v(vin,vss))*100))
Bpo p vss v = 0.5*(1+tanh((v(pass_on,vss)-0.5*v(vin,vss))*100))
Bat a vss v = 0.5*(1+tanh((v(atest_on,vss)-0.5*v(vin,vss))*100))
Bpd d vss v = 0.5*(1+tanh((v(power_down,vss)-0.5*v(vin,vss))*100))
Blv l vss v = 0.5*(1+tanh((v(low_vin,vss)-0.5*v(vin,vss))*100))
Bup u vss v = 0.5*(1+tanh((v(under_pass,vss)-0.5*v(vin,vss))*100))
Brun r vss v = v(e)*(1-v(d))
Badmit s vss v = v(r)*v(p)*v(u)
Bhold h vss v = 1 - v(r)*(1 - v(l)*(1-v(s)))
Boff off vss v = v(vin,vss)*(1 - v(r))
Boffb off_b vss v = v(vin,vss)*v(r)
Bpass pass vss v = v(vin,vss)*0.5*(1+tanh((v(s)-2*v(h)-0.5)*100))
Bholdo hold vss v = v(vin,vss)*0.5*(1+tanh((v(h)-2*v(s)-0.5)*100))
Bholdb hold_b vss v = v(vin,vss) - v(hold,vss)
Bv1 v1_low vss v = v(vin,vss)*(1 - (1-v(h))*(1-v(s)))
Btsel tsel vss v = v(vin,vss)*(1-v(h))*v(a)*(1-v(p))
Btselb tsel_b vss v = v(vin,vss)*(1 - (1-v(h))*v(a)*(1-v(p)))
Rleak vin vss 20meg
.ends
