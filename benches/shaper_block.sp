* shaper block bench
* shaper1 and shaper2 driven by the step that node X makes at 2 pC

.include $ROOT/spice/shaper1.spice
.include $ROOT/spice/shaper2.spice

* references and supplies
.param vref = {0.83 + 1.944 * (vdd - 1.8)}
.param vpre = 1.30
.param tstep = 2u
VDD1 VDD1 0 {vdd}
VDD2 VDD2 0 {vdd}
VPRE VPRE 0 {vpre}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
CREF VREF 0 100p
VREFBS VREFBS 0 {vref}
RREFB VREFBS VREFB 100
CREFB VREFB 0 100p
IB1 VDD1 IB1 5u
IB2 VDD2 IB2 5u

* step at X through its source resistance and C2
VX XS 0 PWL(0 {vref} {tstep} {vref} {tstep + 5n} {vref - 0.47})
RX XS X 200
C2 X P 21.5p

* shaper2 alone for .noise, driven from quiet references
VS1N S1N 0 {vref} AC 1
VREFBN VREFBN 0 {vref}
VPREN VPREN 0 {vpre}
VDDN VDDN 0 {vdd}
IBN VDDN IBN 5u
XS2N S1N S2N VPREN VREFBN 0 0 VDDN 0 IBN shaper2
CLN S2N 0 100f

XS1 P S1 VREF VDD1 0 IB1 shaper1
XS2 S1 S2 VPRE VREFB 0 0 VDD2 0 IB2 shaper2
CL S2 0 100f

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
save S1 S2 P VREF VREFB i(VDD1) i(VDD2) i(VPRE) i(VREFBS)
tran 0.5n 4u

* measure baselines and supply currents before the step
meas tran s1_base avg v(s1) from=1.5u to=1.95u
meas tran s2_baseline avg v(s2) from=1.5u to=1.95u
meas tran idd1 avg i(vdd1) from=1.5u to=1.95u
meas tran idd2 avg i(vdd2) from=1.5u to=1.95u
meas tran ipre avg i(vpre) from=1.5u to=1.95u
meas tran irefb avg i(vrefbs) from=1.5u to=1.95u

* measure the pulses
meas tran s1_max max v(s1) from=2u to=4u
meas tran s2_min min v(s2) from=2u to=4u
meas tran t_s2_min when v(s2)=s2_min+1e-5 fall=1 from=2u to=4u
let s1_peak = s1_max - s1_base
let s2_peak = s2_baseline - s2_min
let peaking_time = (t_s2_min - 2.0025e-6) * 1e9
let i_shaper1 = -idd1 * 1e6
let i_shaper2 = -idd2 * 1e6
let i_vpre = -ipre * 1e6
let i_vrefb = irefb * 1e6
echo "s1_peak = $&s1_peak"
echo "s2_peak = $&s2_peak"
echo "s2_baseline = $&s2_baseline"
echo "peaking_time = $&peaking_time"
echo "s1_baseline = $&s1_base"
echo "i_shaper1_ua = $&i_shaper1"
echo "i_shaper2_ua = $&i_shaper2"
echo "i_vpre_ua = $&i_vpre"
echo "i_vrefb_ua = $&i_vrefb"

* integrate the output noise of shaper2 alone (ngspice gives it in V rms)
delete all
noise v(S2N) VS1N dec 20 1k 1g 1
setplot noise2
let s2_noise = onoise_total * 1e6
echo "s2_noise_uv = $&s2_noise"

.endc
.end
