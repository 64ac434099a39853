* rppd thermal noise against 4kTR
.lib @RESLIB@ res_typ
.temp 27
xunit out 0 0 rppd w=2e-6 l=226e-6 m=1 b=0
vsource in 0 dc 0 ac 1
rsource in out 1e12 noisy=0
.control
set num_threads=1
op
noise v(out) vsource lin 3 1e3 1e4
setplot previous
let density = onoise_spectrum[0]
echo "density = $&density"
.endc
.end
