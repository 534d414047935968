startup of the bias from a slow supply ramp

vramp ramp 0 pwl(0 0 100u {vdd})
rsupply ramp vdda 20

xbias vdda 0 vbn vbnc vbp vbpc bias

* gates and wiring of the channel's current sources
cbn vbn 0 1p
cbnc vbnc 0 1p
cbp vbp vdda 1p
cbpc vbpc vdda 1p

* unit mirror as the channel uses it
xunit mid vbn 0 0 sg13_hv_nmos w=8u l=2u
xcascode sense vbnc mid 0 sg13_hv_nmos w=8u l=1u
vsense vdda sense 0

.control
save v(ramp) i(vsense)
tran 20n 200u 0 200n

* The ramp stops at 3.0 V at ss_cold, so we take its crossing 0.1 mV below.
let lowest = -1
meas tran lowest when v(ramp)=2.9999 rise=1
if lowest <= 0
  echo "startup: the ramp never reaches 3.0 V"
  quit 1
end
let final = -1
meas tran final find i(vsense) at=199u
if final < 1u
  echo "startup: the bias did not start"
  quit 1
end

let outside = abs(i(vsense) / final - 1) gt 0.05
let last = vecmax(outside * time)
if last >= 190u
  echo "startup: the unit current has not settled"
  quit 1
end
let settle = last - lowest
if settle < 0
  let settle = 0
end
let time_us = settle * 1e6
let unit_current_ua = final * 1e6
print time_us unit_current_ua
quit 0
.endc

.end
