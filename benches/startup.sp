lumcsa start-up, 10 us supply ramp
.param qpc=1 t0=505u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out)

* working baseline and gain from the operating point, 1 pC at 8 us
alterparam ramp = 0
alterparam t0 = 8u
reset
tran 10n 12u
let out = v(out)
wrdata startup_reference.dat out
destroy

* ramp, settle, then 1 pC after 505 us
alterparam ramp = 1
alterparam t0 = 505u
reset
tran 20n 509u
let out = v(out)
wrdata startup.dat out
.endc
.end
