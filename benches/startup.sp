lumcsa start-up after a supply ramp
.param qpc=1 t0=505u
.include $ROOT/benches/fixture.sp

* pulse 495 us after the end of the ramp, the record 4 us longer
.param pulse_delay=495u
.csparam pulse_at={tramp+pulse_delay}
.csparam stop_at={tramp+pulse_delay+4u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out)

* working baseline and gain from the operating point, 1 pC at 8 us
alterparam ramp = 0
alterparam t0 = 8u
reset
tran 10n 12u
let out = v(out)
wrdata startup_reference.dat out
destroy

* ramp, settle, then 1 pC
echo $&pulse_at > startup_pulse.txt
alterparam ramp = 1
alterparam t0 = $&pulse_at
reset
tran 20n $&stop_at
let out = v(out)
wrdata startup.dat out
.endc
.end
