lumcsa linearity, 0.02 to 2 pC
.param qpc=1 t0=2u
.include $ROOT/benches/fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out)

* one pulse per charge
foreach charge 0.02 0.1 0.25 0.5 0.6 0.8 1 1.5 2
  alterparam qpc = $charge
  reset
  tran 0.5n 6u
  let out = v(out)
  wrdata lin_{$charge}.dat out
  destroy
end
.endc
.end
