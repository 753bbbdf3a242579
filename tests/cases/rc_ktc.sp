RC network for the kT/C check of the noise integrator
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.temp 27
.control
set num_threads=1
noise v(out) vin dec 50 1 1e11
setplot noise1
wrdata rc_spectrum.txt onoise_spectrum
.endc
.end
