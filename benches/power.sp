lumcsa idle power
.param qpc=0 t0=1u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
save i(vdd) i(vpre) v(vdd) v(pre)
tran 10n 10u

* supply, bench current and the Vpre pin
let supply = -i(vdd)*v(vdd)
let prepin = -i(vpre)*v(pre)
meas tran psupply avg supply from=8u to=10u
meas tran ppre avg prepin from=8u to=10u
let power = 1000*(psupply + ppre)
print power
.endc
.end
