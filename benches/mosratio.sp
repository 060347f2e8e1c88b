lumcsa MOS resistor ratio
.param qpc=0 t0=1u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
save v(xdut.xcsa.x) v(xdut.p) v(step)
ac dec 10 10k 100k

* tau1 from the transimpedance pole: X over the charge current, which the
* injection capacitor makes proportional to j w times the step source
let w = 2*pi*frequency
let z = v(xdut.xcsa.x)/(v(step)*j(w))
let t1 = -imag(z)/(w*real(z))

* tau2 from the zero of the P-to-X admittance; P sees a real load here, so the
* admittance follows H/(1-H) of the X-to-P transfer
let h = v(xdut.p)/v(xdut.xcsa.x)
let y = h/(1-h)
let t2 = imag(y)/(w*real(y))

* mean over the decade around both corners
let tau1 = mean(t1)*1e6
let tau2 = mean(t2)*1e6
let ratio = mean(t2)/mean(t1)
let tau1_spread = 100*(vecmax(t1) - vecmin(t1))/mean(t1)
print tau1 tau2 ratio tau1_spread
.endc
.end
