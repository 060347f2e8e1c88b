* channel fixture

.include $ROOT/spice/shaper1.spice
.include $ROOT/spice/shaper2.spice
.include $ROOT/spice/lumcsa.spice

* supply and pins, ramped from zero over 10 us when ramp = 1
.param ramp=0
Vdd VDD 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
Vfb VFBS VDD -0.1
Rfb VFBS VFB 1k
Cfb VFB VDD 10p
Ibias VDD IBIAS pwl(0 {10u*(1-ramp)} 10u 10u)
Vpre PRE 0 pwl(0 {1.3*(1-ramp)} 10u 1.3)
Rpre PRE VPRE 100

* gain trim, code 0 to 3 on TRIM1 TRIM0, each pin at 0 or VDD through 10 kOhm
.param code=0
Vtrim0 TRIM0S 0 pwl(0 {vdd*(code-2*floor(code/2))*(1-ramp)} 10u {vdd*(code-2*floor(code/2))})
Rtrim0 TRIM0S TRIM0 10k
Vtrim1 TRIM1S 0 pwl(0 {vdd*floor(code/2)*(1-ramp)} 10u {vdd*floor(code/2)})
Rtrim1 TRIM1S TRIM1 10k

* detector and injection
Cdet IN 0 10p
Vstep STEP 0 pwl(0 0 {t0} 0 {t0+5n} {qpc}) ac 1
Rstep STEP INJ 50
Cinj INJ IN 1p

* digitizer load
Vload OUT LOAD 0
Cload LOAD 0 10p

Xdut IN OUT VFB VPRE IBIAS TRIM0 TRIM1 VDD 0 lumcsa
