lumcsa drive at 2 pC
.param qpc=2 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
save v(xdut.xcsa.x) i(vload) @m.xdut.xcsa.xms.msky130_fd_pr__nfet_01v8[id]
tran 0.5n 4u

* lowest X and the sink current behind it
meas tran x_min min v(xdut.xcsa.x)
let isink = @m.xdut.xcsa.xms.msky130_fd_pr__nfet_01v8[id]*1e6
meas tran x_sink_ua max isink

* output current into the digitizer load
let iout = i(vload)*1e6
meas tran out_source_ua max iout
let isinkout = -iout
meas tran out_sink_ua max isinkout
.endc
.end
