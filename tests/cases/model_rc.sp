* rc step and noise, written by ngspice for the model's reader tests
vin a 0 pulse(0 1 0.1n 50p 50p 5n 10n) ac 1
r1 a b 1k
c1 b 0 1p
.options sparse
.control
set num_threads=1
set filetype=ascii
tran 50p 2n 0 50p
write model_rc_step.raw v(a) v(b)
noise v(b) vin dec 10 1 1e12
setplot noise1
wrdata model_rc_noise.txt onoise_spectrum
.endc
.end
