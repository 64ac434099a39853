* Known-answer stand-in for the block bench tests: pbias 1 V under vin and nbias at 0.7 V once vin allows, and nbias at 0 V with off high
.subckt kholdo_bias vin vss off off_b pbias nbias
Bpbias pbias vss v = v(off,vss) > 0.5*v(vin,vss) ? v(vin,vss) : max(v(vin,vss)-1.0,0)
Bnbias nbias vss v = v(off,vss) > 0.5*v(vin,vss) ? 0 : min(v(vin,vss),0.7)
.ends
