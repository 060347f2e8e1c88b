* channel fixture

.include $ROOT/spice/shaper1.spice
.include $ROOT/spice/shaper2.spice
.include $ROOT/spice/lumcsa.spice

* pin levels, for the operating-range sweeps
.param ibias=10u vfb_drop=0.1 vpre=1.3 ileak=0 cdet=10p

* supply and pins, ramped from zero over tramp when ramp = 1
.param ramp=0 tramp=10u
Vdd VDD 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
Vfb VFBS VDD {-vfb_drop}
Rfb VFBS VFB 1k
Cfb VFB VDD 10p
Ibias VDD IBIAS pwl(0 {ibias*(1-ramp)} {tramp} {ibias})
Vpre PRE 0 pwl(0 {vpre*(1-ramp)} {tramp} {vpre})
Rpre PRE VPRE 100

* gain trim, code 0 to 3 on TRIM1 TRIM0, each pin at 0 or VDD through 10 kOhm
.param code=0
Vtrim0 TRIM0S 0 pwl(0 {vdd*(code-2*floor(code/2))*(1-ramp)} {tramp} {vdd*(code-2*floor(code/2))})
Rtrim0 TRIM0S TRIM0 10k
Vtrim1 TRIM1S 0 pwl(0 {vdd*floor(code/2)*(1-ramp)} {tramp} {vdd*floor(code/2)})
Rtrim1 TRIM1S TRIM1 10k

* detector, its leakage into IN, and injection
.param acinj=1
Cdet IN 0 {cdet}
Ileak 0 IN {ileak}
Vstep STEP 0 pwl(0 0 {t0} 0 {t0+5n} {qpc}) ac {acinj}
Rstep STEP INJ 50
Cinj INJ IN 1p

* digitizer load
Vload OUT LOAD 0
Cload LOAD 0 10p

Xdut IN OUT VFB VPRE IBIAS TRIM0 TRIM1 VDD 0 lumcsa
