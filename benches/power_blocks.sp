lumcsa idle power by block
.include $ROOT/spice/shaper1.spice
.include $ROOT/spice/shaper2.spice

* pin levels and sources as in fixture.sp, the pulse left out
.param ibias=10u vfb_drop=0.1 vpre=1.3 ileak=0 cdet=10p code=0
Vdd VDD 0 {vdd}
Vfb VFBS VDD {-vfb_drop}
Rfb VFBS VFB 1k
Cfb VFB VDD 10p
Vpre PRE 0 {vpre}
Rpre PRE VPRE 100
Vtrim0 TRIM0S 0 {vdd*(code-2*floor(code/2))}
Rtrim0 TRIM0S TRIM0 10k
Vtrim1 TRIM1S 0 {vdd*floor(code/2)}
Rtrim1 TRIM1S TRIM1 10k
Cdet IN 0 {cdet}
Ileak 0 IN {ileak}
Cinj INJ IN 1p
Rstep INJ 0 50
Vload OUT LOAD 0
Cload LOAD 0 10p

* one supply ammeter for each block
* The 10 uA reference source is fed after the bias ammeter, because the bias block is the one that
* sinks it and the channel's power figure counts it.
Vsup_bias VDD VDD_BIAS 0
Vsup_preamp VDD VDD_PREAMP 0
Vsup_shaper1 VDD VDD_SHAPER1 0
Vsup_shaper2 VDD VDD_SHAPER2 0
Vsup_buffer VDD VDD_BUFFER 0
Vsup_shift VDD VDD_SHIFT 0
Ibias VDD_BIAS IBIAS {ibias}

* the channel's blocks, wired as in lumcsa.spice
Xbias IBIAS VREF VREFB IBCSA IBOTA1 IBOTA2 IBBUF VDD_BIAS 0 VR bias
Xcsa IN P VFB VDD_PREAMP 0 IBCSA VR csa_core
Xsh1 P S1 VREF VDD_SHAPER1 0 IBOTA1 shaper1

* shaper2 as its subcircuit wires it, with the level-shift replicas on their own supply, which carries
* the level-shift current itself
Xsh2dec TRIM0 TRIM1 ENA ENB ENC VDD_SHAPER2 0 shaper2_decoder
Xsh2net S1 SUM2 S2 REF2 VPRE VREFB ENA ENB ENC 0 shaper2_network
Xsh2ota REF2 SUM2 S2 VDD_SHAPER2 0 IBOTA2 ota_n
Xsh2shift VPRE VREFB ENA ENB ENC S1 S2 VDD_SHIFT 0 IBOTA2 level_shift
Xbuf S2 OUT VDD_BUFFER 0 IBBUF buffer

.control
set num_threads=1
save i(vdd) i(vpre) v(vdd) v(pre) i(vsup_bias) i(vsup_preamp) i(vsup_shaper1) i(vsup_shaper2) i(vsup_buffer) i(vsup_shift)
tran 10n 10u

* block supplies after settling, in uW
let bias = 1e6*i(vsup_bias)*v(vdd)
let preamp = 1e6*i(vsup_preamp)*v(vdd)
let shaper1 = 1e6*i(vsup_shaper1)*v(vdd)
let shaper2 = 1e6*i(vsup_shaper2)*v(vdd)
let buffer = 1e6*i(vsup_buffer)*v(vdd)
let shift = 1e6*i(vsup_shift)*v(vdd)
let prepin = -1e6*i(vpre)*v(pre)
let total = -1e6*i(vdd)*v(vdd)
meas tran pbias avg bias from=8u to=10u
meas tran ppreamp avg preamp from=8u to=10u
meas tran pshaper1 avg shaper1 from=8u to=10u
meas tran pshaper2 avg shaper2 from=8u to=10u
meas tran pbuffer avg buffer from=8u to=10u
meas tran pshift avg shift from=8u to=10u
meas tran ppin avg prepin from=8u to=10u
meas tran psupply avg total from=8u to=10u

* the VPRE pin feeds only the shaper2 divider, so shaper2 carries its power
let power_preamp = ppreamp
let power_shaper1 = pshaper1
let power_shaper2 = pshaper2 + ppin
let power_buffer = pbuffer
let power_level_shift = pshift
let power_bias = pbias
let power_sum = power_preamp + power_shaper1 + power_shaper2 + power_level_shift + power_buffer + power_bias
let power_channel = psupply + ppin
print power_preamp power_shaper1 power_shaper2 power_level_shift power_buffer power_bias power_sum power_channel
.endc
.end
