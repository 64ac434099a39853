* Known-answer stand-in for the block bench tests: lockout at 1.80 V rising and 1.72 V falling, pass level 1.44 V rising and 1.42 V falling, 1.5 uA at 3.0 V; with nbias under 0.35 V both outputs read their safe states
.subckt kholdo_uvlo vin vss vref off_b nbias low_vin under_pass
Brunning running vss v = 0.5*(1+tanh((v(nbias,vss)-0.35)*100))
Block_state lock_state vss v = v(low_vin,vss)/max(v(vin,vss),0.1)
Rlock_state lock_state lock_delayed 1k
Clock_state lock_delayed vss 1p
Blow low_vin vss v = v(vin,vss)*(1-v(running,vss)*0.5*(1+tanh((v(vin,vss)-1.72-0.08*v(lock_delayed,vss))*5000)))
Bpass_state pass_state vss v = v(under_pass,vss)/max(v(vin,vss),0.1)
Rpass_state pass_state pass_delayed 1k
Cpass_state pass_delayed vss 1p
Bunder under_pass vss v = v(vin,vss)*v(running,vss)*0.5*(1-tanh((v(vin,vss)-1.42-0.02*v(pass_delayed,vss))*5000))
Rload vin vss 2meg
.ends
