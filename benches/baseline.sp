lumcsa output baseline
.param qpc=0 t0=1u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(xdut.s1) v(xdut.s2) v(xdut.vref) v(xdut.vrefb) v(xdut.p) v(in)
tran 10n 10u
let out = v(out)
wrdata baseline.dat out

* offsets along the chain, in mV
meas tran s1_offset avg v(xdut.s1) from=8u to=10u
meas tran s2_level avg v(xdut.s2) from=8u to=10u
meas tran vrefb_level avg v(xdut.vrefb) from=8u to=10u
meas tran vref_level avg v(xdut.vref) from=8u to=10u
meas tran out_level avg v(out) from=8u to=10u
let stage1_mv = 1000*(s1_offset - vref_level)
let vrefb_mv = 1000*(vrefb_level - vref_level)
let buffer_mv = 1000*(out_level - s2_level)
print stage1_mv vrefb_mv buffer_mv
.endc
.end
