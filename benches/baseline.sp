lumcsa output baseline
.param qpc=0 t0=1u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out)
tran 10n 10u
let out = v(out)
wrdata baseline.dat out
.endc
.end
