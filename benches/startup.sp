Start-up of the bias and preamp from a dead supply

.param ramp = 1u

* SUPPLY AND REFERENCES
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 1
vcommon common 0 pwl(0 0 {ramp} {vcm})
rcommon common vcm 200

* BIAS AND PREAMP
xbias vbp vdda 0 bias
vtail vdda vdda_preamp 0
xpreamp vcm vcm outp outn vbp vdda_preamp 0 preamp

* LATCH AS LOAD
xlatch outp outn 0 cmp vdda 0 latch

* Gear integration: with the extracted bias and preamplifier, trapezoidal steps of 10 ns rang
* point to point in i(vtail) by 2.3 % at ss, a numerical ringing that never settles to 5 %.
.options method=gear

* A constant-gm loop stuck at zero current must not pass, so settle_us is only measured when the
* final tail current lies within 5 to 20 uA. The live circuit gives 7.8 to 14 uA over the corners.
.control
set num_threads=1
save i(vtail)

* FAST RAMP
tran 10n 11u 0 10n
let tail = i(vtail)
meas tran tail_fast find tail at=11u
let settle_fast_us = 100
if tail_fast > 5e-6
  if tail_fast < 20e-6
    let error = abs(tail/tail_fast - 1)
    meas tran last_fast when error=0.05 cross=last
    let settle_fast_us = (last_fast - 1u)*1e6
  end
end
if settle_fast_us < 0
  let settle_fast_us = 0
end
let tail_ua = tail_fast*1e6
set first_settle = $&settle_fast_us
set first_tail = $&tail_ua

* SLOW RAMP
alterparam ramp = 1m
reset
tran 200n 1.011m 0 200n
let tail = i(vtail)
meas tran tail_slow find tail at=1.011m
let settle_slow_us = 100
if tail_slow > 5e-6
  if tail_slow < 20e-6
    let error = abs(tail/tail_slow - 1)
    meas tran last_slow when error=0.05 cross=last
    let settle_slow_us = (last_slow - 1m)*1e6
  end
end
if settle_slow_us < 0
  let settle_slow_us = 0
end

let settle_fast_us = $first_settle
let tail_ua = $first_tail
let settle_us = settle_fast_us
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
print settle_us settle_fast_us settle_slow_us tail_ua
.endc
.end
