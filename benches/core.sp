lumcsa core charge gain, 1 pC
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/ota_lvt.spice
.include $ROOT/spice/shaper1.spice

* supply, bench current and the feedback gate
Vdd VDD 0 {vdd}
Vfb VFBS VDD -0.1
Rfb VFBS VFB 1k
Cfb VFB VDD 10p
Ibias VDD IBIAS 10u

* detector and injection
Cdet IN 0 10p
Vstep STEP 0 pwl(0 0 2u 0 2.005u 1)
Rstep STEP INJ 50
Cinj INJ IN 1p

* core loaded by the first low-pass stage, biased as in the channel
Xbias IBIAS VREF VREFB IBCSA IBOTA1 IBOTA2 IBBUF VDD 0 VR bias
Xcsa IN P VFB VDD 0 IBCSA VR csa_core
Xsh1 P S1 VREF VDD 0 IBOTA1 shaper1
Rload2 VREFB 0 1meg

.control
set num_threads=1
save v(xcsa.x) v(in) v(s1)
tran 0.5n 3u

* step at X after the charge
meas tran base avg v(xcsa.x) from=1.5u to=1.99u
meas tran low min v(xcsa.x) from=2u to=3u
let gain = base - low
print gain
.endc
.end
