lumcsa pulse, 1 pC
.param qpc=1 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(xdut.xcsa.x) v(xdut.vref) v(in)
tran 0.5n 6u

* record the output
let out = v(out)
wrdata pulse.dat out

* reference against the input level
meas tran vin find v(in) at=1.9u
meas tran vref find v(xdut.vref) at=1.9u
let vref_offset = 1000*(vref - vin)
print vref_offset

* tau1 from the decay of X
meas tran xbase find v(xdut.xcsa.x) at=1.9u
meas tran xa find v(xdut.xcsa.x) at=3u
meas tran xb find v(xdut.xcsa.x) at=5u
let tau1 = 2/ln((xbase - xa)/(xbase - xb))
print tau1
.endc
.end
