* shaper loop gains
* Each OTA output is broken by a Tian probe inside its own feedback network and load. Copies A and C
* take the voltage injection, copies B and D the current injection.

.include $ROOT/spice/shaper1.spice
.include $ROOT/spice/shaper2.spice

.param vref = {0.83 + 1.944 * (vdd - 1.8)}
.param vpre = 1.30

* references for one copy, node X as an AC ground behind its 200 Ohm
.subckt references VREF VREFB X VPRE VDD
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
CREF VREF 0 100p
VREFBS VREFBS 0 {vref}
RREFB VREFBS VREFB 100
CREFB VREFB 0 100p
RX VREFS X 200
VPRE VPRE 0 {vpre}
VDD VDD 0 {vdd}
.ends references

* shaper1 loop, broken between OTA1 and S1, loaded by shaper2
.subckt loop1 O1 S1
XREF VREF VREFB X VPRE VDD references
IB1 VDD IB1 5u
IB2 VDD IB2 5u
C2 X P 21.5p
XOTA VREF SUM O1 VDD 0 IB1 ota_lvt
XNET P SUM S1 0 shaper1_network
XS2 S1 S2 VPRE VREFB VDD 0 IB2 shaper2
CL S2 0 100f
.ends loop1

* shaper2 loop, broken between OTA2 and S2, fed by shaper1
.subckt loop2 O2 S2
XREF VREF VREFB X VPRE VDD references
IB1 VDD IB1 5u
IB2 VDD IB2 5u
C2 X P 21.5p
XS1 P S1 VREF VDD 0 IB1 shaper1
XNET S1 SUM S2 REF VPRE VREFB 0 shaper2_network
XOTA REF SUM O2 VDD 0 IB2 ota_n
CL S2 0 100f
.ends loop2

XA OA SA loop1
VIA OA SA DC 0 AC 1
XB OB SB loop1
VIB OB SB DC 0 AC 0
IIB 0 OB DC 0 AC 1
XC OC SC loop2
VIC OC SC DC 0 AC 1
XD OD SD loop2
VID OD SD DC 0 AC 0
IID 0 OD DC 0 AC 1

.control
set num_threads=1
save OA SA OB SB OC SC OD SD i(VIB) i(VID)
op
ac dec 40 1k 1g

* combine the two injections into the loop gain
let tv1 = -v(oa) / v(sa)
let ti1 = -(i(vib) - 1) / i(vib)
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -v(oc) / v(sc)
let ti2 = -(i(vid) - 1) / i(vid)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let mag1 = db(t1)
let mag2 = db(t2)
let ph1 = 180 / pi * cph(t1)
let ph2 = 180 / pi * cph(t2)

* preset the figures, a failed measure must not leave a passing value
let ugf1 = 0
let ugf2 = 0
let phu1 = -180
let phu2 = -180
meas ac ugf1 when mag1=0 fall=1
meas ac phu1 find ph1 when mag1=0 fall=1
meas ac ugf2 when mag2=0 fall=1
meas ac phu2 find ph2 when mag2=0 fall=1
meas ac dc1 find mag1 at=1e3
meas ac dc2 find mag2 at=1e3
let pm_shaper1 = 180 + phu1
let pm_shaper2 = 180 + phu2
let ugf_shaper1 = ugf1 / 1e6
let ugf_shaper2 = ugf2 / 1e6
echo "pm_shaper1 = $&pm_shaper1"
echo "ugf_shaper1 = $&ugf_shaper1"
echo "pm_shaper2 = $&pm_shaper2"
echo "ugf_shaper2 = $&ugf_shaper2"
echo "loopgain_1khz_shaper1 = $&dc1"
echo "loopgain_1khz_shaper2 = $&dc2"
.endc
.end
