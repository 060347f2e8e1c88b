lumcsa drive at 2 pC
.param qpc=2 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
save v(xdut.xcsa.x) v(xdut.xcsa.f) i(vload)
+ @m.xdut.xsh1.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsh1.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsh2.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsh2.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.5n 4u

* lowest X and fold node; the core is extracted, so its device currents are not probed
meas tran x_min min v(xdut.xcsa.x)
meas tran f_min min v(xdut.xcsa.f)

* output stage currents of OTA1 and OTA2, drain currents of their output devices
let ota1_source = @m.xdut.xsh1.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ota1_sink = @m.xdut.xsh1.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let ota2_source = @m.xdut.xsh2.xota.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let ota2_sink = @m.xdut.xsh2.xota.xmo2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
meas tran ota1_source_ua max ota1_source
meas tran ota1_sink_ua max ota1_sink
meas tran ota2_source_ua max ota2_source
meas tran ota2_sink_ua max ota2_sink

* output current into the digitizer load
let iout = i(vload)*1e6
let isinkout = -iout
meas tran out_source_ua max iout
meas tran out_sink_ua max isinkout
.endc
.end
