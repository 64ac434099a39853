* KHOLDO output noise from .noise, referred to the noiseless reference source
xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo
.include $ROOT/benches/frame.inc

.param iload=5m reference_ac=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vout) > operating_point.txt
noise v(vout) vreference dec 40 10 100k
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
