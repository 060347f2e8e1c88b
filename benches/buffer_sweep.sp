Buffer input sweep

* supply, bias and load
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ib 5u
Cload out vss 10p

* source from the previous stage, held at 0.2 V then ramped to 1.6 V
Vsrc src 0 PWL(0 0.2 20u 0.2 160u 1.6 170u 1.6)
Rsrc src in 1k

xbuf in out vdd vss ib buffer

.control
set num_threads=1
save v(in) v(out)
tran 20n 170u 0 50n
linearize v(in) v(out)

* fit a line over 0.2 to 1.55 V on the ramp only
let t = time
let x = v(in)
let y = v(out)
let w = (t gt 20.5u) and (x ge 0.2) and (x le 1.55)
let npts = mean(w)
if npts < 0.5
  echo sweep_error = 1
end
let mx = mean(w*x)/npts
let my = mean(w*y)/npts
let sxy = mean(w*(x-mx)*(y-my))
let sxx = mean(w*(x-mx)*(x-mx))
let slope = sxy/sxx
let icpt = my - slope*mx
let dev = w*abs(y - icpt - slope*x)
let maxdev = 1000*vecmax(dev)

* local slope, where a hand-over between input devices would show as a dip
let slope_local = deriv(y)/deriv(x)
let inside = w*(x ge 0.25)*(x le 1.5)
let slope_fill = inside*slope_local + (1 - inside)
let slope_min = vecmin(slope_fill)
let slope_max = vecmax(slope_fill)

* tracking error at the two ends of the range
meas tran vout_low find v(out) at=19.9u
meas tran vout_high find v(out) when v(in)=1.55 rise=1
let error_low = 1000*(vout_low - 0.2)
let error_high = 1000*(vout_high - 1.55)

* offset at the 1.30 V baseline
meas tran vout13 find v(out) when v(in)=1.3 rise=1
let offset = 1000*(vout13 - 1.3)

echo "gain = $&slope"
echo "maxdev = $&maxdev"
echo "offset = $&offset"
echo "slope_min = $&slope_min"
echo "slope_max = $&slope_max"
echo "error_low = $&error_low"
echo "error_high = $&error_high"
.endc

.end
