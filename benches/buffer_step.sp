Buffer step and pulse response

* supply, bias and load; Vload senses the current into the 10 pF
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ib 5u
Vload out outc 0
Cload outc vss 10p

* 1.0 V step down from 1.30 V with 5 ns edges, then back up
Vstep src 0 PWL(0 1.3 2u 1.3 2.005u 0.3 6u 0.3 6.005u 1.3 10u 1.3)
Rsrc src in 1k
xstep in out vdd vss ib buffer

* CR-RC2 pulse of 1.0 V peak with 85 ns poles from the baseline, into a
* second buffer with its own supply and bias
.param tau=85n tp=11u
Bpulse psrc 0 V = 1.3 - 1.847*((time > tp) ? ((time-tp)/tau)**2*exp(-(time-tp)/tau) : 0)
Rpsrc psrc pin 1k
Vvddp vddp 0 {vdd}
Ibiasp vddp ibp 5u
xpulse pin pout vddp vss ibp buffer
Cpload pout vss 10p

.control
set num_threads=1
save v(in) v(out) i(vload) i(vvdd) v(pin) v(pout)
tran 1n 14u 0 1n

* idle supply current, bench bias current included
meas tran iq avg i(vvdd) from=1u to=2u
let iq_ua = -1e6*iq

* peak output currents during the step
meas tran isource max i(vload) from=2u to=10u
meas tran isink min i(vload) from=2u to=10u
let isource_ua = 1e6*isource
let isink_ua = -1e6*isink

* settling to 1 % of the 1.0 V step
meas tran vlow find v(out) at=5.9u
meas tran vhigh find v(out) at=9.9u
let errfall = abs(v(out) - vlow)
let errrise = abs(v(out) - vhigh)
meas tran tfall when errfall=0.01 cross=last from=2u to=5.9u
meas tran trise when errrise=0.01 cross=last from=6u to=9.9u
let settle_fall_ns = (tfall - 2u)*1e9
let settle_rise_ns = (trise - 6u)*1e9

* pulse fidelity: output peak against input peak, peak times from
* the two crossings 5 mV inside each peak
meas tran pbase find v(pout) at=10.9u
meas tran pinmin min v(pin) from=11u to=14u
meas tran poutmin min v(pout) from=11u to=14u
let pinlevel = pinmin + 0.005
let poutlevel = poutmin + 0.005
meas tran tpin1 when v(pin)=pinlevel fall=1 from=11u
meas tran tpin2 when v(pin)=pinlevel rise=1 from=11u
meas tran tpout1 when v(pout)=poutlevel fall=1 from=11u
meas tran tpout2 when v(pout)=poutlevel rise=1 from=11u
let pulse_error_pct = 100*((pbase - poutmin)/(1.3 - pinmin) - 1)
let pulse_delay_ns = 0.5e9*(tpout1 + tpout2 - tpin1 - tpin2)

* width change at half height, and the largest lag on the falling edge
let pinhalf = 1.3 - (1.3 - pinmin)/2
let pouthalf = pbase - (pbase - poutmin)/2
meas tran tinhalf1 when v(pin)=pinhalf fall=1 from=11u
meas tran tinhalf2 when v(pin)=pinhalf rise=1 from=11u
meas tran touthalf1 when v(pout)=pouthalf fall=1 from=11u
meas tran touthalf2 when v(pout)=pouthalf rise=1 from=11u
let pulse_widening_ns = 1e9*((touthalf2 - touthalf1) - (tinhalf2 - tinhalf1))
let lag = v(pout) - v(pin)
meas tran pulse_lag max lag from=11u to=11.2u
let pulse_lag_mv = 1000*pulse_lag

echo "iq_ua = $&iq_ua"
echo "isource_ua = $&isource_ua"
echo "isink_ua = $&isink_ua"
echo "settle_fall_ns = $&settle_fall_ns"
echo "settle_rise_ns = $&settle_rise_ns"
echo "pulse_error_pct = $&pulse_error_pct"
echo "pulse_delay_ns = $&pulse_delay_ns"
echo "pulse_widening_ns = $&pulse_widening_ns"
echo "pulse_lag_mv = $&pulse_lag_mv"
.endc

.end
