lumcsa noise, 5 fC reference
.param qpc=0.005 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* output noise with every contributor
noise v(out) Vstep dec 20 100 1g 1
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
set filetype=ascii
write noise_contrib.raw

* small-signal gain of the same circuit
save v(out)
tran 0.5n 6u
let out = v(out)
wrdata noise_pulse.dat out
.endc
.end
