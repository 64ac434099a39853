* Known-answer stand-in for the block bench tests: ideal switches 1k (v1-vss), 2k (v2-vss), 10k (v2-vin), 10k gate + 200k
.subckt kholdo_test_switches v1 v2 vin vss atest v1_low pass off_b tsel tsel_b
Bc1 c1 vss v = v(v1_low,vss) - 0.5*v(vin,vss)
Bc2 c2 vss v = v(pass,vss) - 0.5*v(vin,vss)
Bc3 c3 vss v = 0.5*v(vin,vss) - v(off_b,vss)
Bc4 c4 vss v = v(tsel,vss) - 0.5*v(vin,vss)
S1 v1 vss c1 vss sw1k
S2 v2 vss c2 vss sw2k
S3 vin v2 c3 vss sw10k
S4 v1 tg c4 vss sw10k
Rpath tg atest 200k
Rleak v1 vss 1g
Cv1 v1 vss 10f
.model sw1k sw vt=0 vh=0 ron=1k roff=1e13
.model sw2k sw vt=0 vh=0 ron=2k roff=1e13
.model sw10k sw vt=0 vh=0 ron=10k roff=1e13
.ends
