lumcsa overload recovery
.param qpc=4 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save allv
tran 100n 40u 0 5n

* baseline before the injection, then the excursion from it
meas tran base avg v(out) from=1u to=2u
let deviation = abs(v(out) - base)
meas tran excursion max deviation from=2u
meas tran out_min min v(out) from=2u
meas tran out_max max v(out) from=2u
meas tran x_min min v(xdut.xcsa.x) from=2u
meas tran x_max max v(xdut.xcsa.x) from=2u
meas tran in_max max v(in) from=2u

* recovery into 10 mV of the baseline
meas tran last_exit when deviation=0.01 cross=last from=2u
meas tran final_deviation find deviation at=40u
let recovery_us = (last_exit - 2u)*1e6
let recovered = final_deviation lt 0.01
let excursion_mv = excursion*1000
echo "recovery_us = $&recovery_us"
echo "recovered = $&recovered"
echo "excursion_mv = $&excursion_mv"

* X against its own level; it returns with the preamp's decay, which P cancels for OUT
meas tran x_base avg v(xdut.xcsa.x) from=1u to=2u
let x_deviation = abs(v(xdut.xcsa.x) - x_base)
meas tran x_last_exit when x_deviation=0.01 cross=last from=2u
meas tran x_final_deviation find x_deviation at=40u
let x_recovery_us = (x_last_exit - 2u)*1e6
let x_recovered = x_final_deviation lt 0.01
echo "x_recovery_us = $&x_recovery_us"
echo "x_recovered = $&x_recovered"

* waveforms for the plot, then every node on a 100 ns grid
wrdata overload.dat out xdut.xcsa.x
unlet deviation x_deviation
linearize
wrdata overload_nodes.dat all
.endc
.end
