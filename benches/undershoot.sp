lumcsa undershoot, 2 pC
.param qpc=2 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out)
tran 1n 24u
let out = v(out)
wrdata undershoot.dat out
.endc
.end
