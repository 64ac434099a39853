* Known-answer stand-in for the block bench tests: pbias 1 V under vin and nbias at 0.7 V once vin allows
.subckt kholdo_bias vin vss off off_b pbias nbias
Bpbias pbias vss v = max(v(vin,vss)-1.0,0)
Bnbias nbias vss v = min(v(vin,vss),0.7)
.ends
