lumcsa MOS resistor ratio
.param qpc=0 t0=1u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
op

* R2 C2 over R1 C1 from the operating point
let g1 = @m.xdut.xcsa.xm1.msky130_fd_pr__nfet_01v8[gds]
let g2 = @m.xdut.xcsa.xm2a.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcsa.xm2b.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcsa.xm2c.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcsa.xm2d.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xcsa.xm2e.msky130_fd_pr__nfet_01v8[gds]
let c1 = @c.xdut.xcsa.xc1.c1[capacitance]
let c2 = @c.xdut.xcsa.xc2a.c1[capacitance] + @c.xdut.xcsa.xc2b.c1[capacitance] + @c.xdut.xcsa.xc2c.c1[capacitance] + @c.xdut.xcsa.xc2d.c1[capacitance] + @c.xdut.xcsa.xc2e.c1[capacitance]
let ratio = (c2/g2)/(c1/g1)
print ratio
.endc
.end
