comparator decisions, delay, offset, current and kickback

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vsense_a vdda cmp_vdda 0
vsense_d vddd cmp_vddd 0

xbias vdda 0 vbn vbnc vbp vbpc bias
xdut cmp_vdda cmp_vddd 0 inp inn strobe out vbn vbp comparator
cload out 0 5f

* inputs: the integrator output model on inp, the ramp line on inn
* One decision every 200 ns; the inputs move 100 ns before each strobe, as vint does in p2.
.param park=1.675 low=1.5
.param d0=-0.975 d1=50u d2=0.4 d3=-50u d4=100u d5=-100u
.param n0=park n1=park n2=low n3=park n4=park n5=park
vinn inn_src 0 pwl(0 {n0} 199n {n0} 200n {n1} 399n {n1} 400n {n2} 599n {n2} 600n {n3}
+ 799n {n3} 800n {n4} 999n {n4} 1000n {n5})
vinp inp_src 0 pwl(0 {n0+d0} 199n {n0+d0} 200n {n1+d1} 399n {n1+d1} 400n {n2+d2}
+ 599n {n2+d2} 600n {n3+d3} 799n {n3+d3} 800n {n4+d4} 999n {n4+d4} 1000n {n5+d5})
rinp inp_src inp 1k
cinp inp 0 3p
rinn inn_src inn 1k
cinn inn 0 1p

* strobe high 100 ns to 195 ns of every 200 ns
vstrobe strobe_src 0 pulse(0 {vdd} 100n 1n 1n 94n 200n)
rstrobe strobe_src strobe 200

* gear: the trapezoidal rule stopped with a too small timestep at a strobe edge at sf_cold
.option method=gear reltol=1e-4

.control
save v(inp) v(inn) v(strobe) v(out) v(vdda) v(vddd) i(vsense_a) i(vsense_d)
tran 0.1n 1500n
let half_a = v(vdda)[0] / 2
let half_d = v(vddd)[0] / 2

* decisions, each read 40 ns into its strobe and again just before the next one
let expect = vector(7)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let expect[6] = 0
let decision_errors = 0
let k = 0
repeat 7
  let early = 140e-9 + 200e-9 * k
  let late = 290e-9 + 200e-9 * k
  meas tran vearly find v(out) at=$&early
  meas tran vlate find v(out) at=$&late
  if (vearly gt half_d) ne expect[k]
    let decision_errors = decision_errors + 1
  end
  if (vlate gt half_d) ne expect[k]
    let decision_errors = decision_errors + 1
  end
  let k = k + 1
end

* delay from strobe to out at 0.1 mV, rising and falling
let rise_delay = -1
let fall_delay = -1
meas tran rise_delay trig v(strobe) val=$&half_a td=880n rise=1 targ v(out) val=$&half_d td=880n rise=1
meas tran fall_delay trig v(strobe) val=$&half_a td=1080n rise=1 targ v(out) val=$&half_d td=1080n fall=1
if rise_delay <= 0 or fall_delay <= 0 or rise_delay > 90n or fall_delay > 90n
  echo "comparator: out did not follow a 0.1 mV input"
  quit 1
end
let delay_ns = max(rise_delay, fall_delay) * 1e9

* supply current over the six decisions, bias excluded
meas tran analog_current avg i(vsense_a) from=100n to=1500n
meas tran logic_current avg i(vsense_d) from=100n to=1500n
let current_ua = (analog_current + logic_current) * 1e6

* kickback on both inputs around the last strobe, whose inputs have long settled
let park = 1.675
let inp_settled = park - 100u
meas tran inp_high max v(inp) from=1295n to=1500n
meas tran inp_low min v(inp) from=1295n to=1500n
meas tran inn_high max v(inn) from=1295n to=1500n
meas tran inn_low min v(inn) from=1295n to=1500n
let kick_mv = max(max(inp_high - inp_settled, inp_settled - inp_low), max(inn_high - park, park - inn_low)) * 1e3
* left 45 ns after each edge, the stage-two strobe period less a margin
meas tran inp_rise_left find v(inp) at=1345n
meas tran inp_fall_left find v(inp) at=1440n
meas tran inn_rise_left find v(inn) at=1345n
meas tran inn_fall_left find v(inn) at=1440n
let kick_left_uv = max(max(abs(inp_rise_left - inp_settled), abs(inp_fall_left - inp_settled)), max(abs(inn_rise_left - park), abs(inn_fall_left - park))) * 1e6

print decision_errors delay_ns current_ua kick_mv kick_left_uv

* offset: bisection of single strobed decisions from a fresh start
* Each run makes a new plot, so the search keeps its state in variables.
set lower_kept = -2e-3
set upper_kept = 2e-3
set trials_kept = 0
set bracket_errors_kept = 0
repeat 14
  let lower = $lower_kept
  let upper = $upper_kept
  let trials = $trials_kept
  if trials = 0
    let trial = lower
  else
    if trials = 1
      let trial = upper
    else
      let trial = (lower + upper) / 2
    end
  end
  set trial_kept = "$&trial"
  alterparam d0 = $trial_kept
  reset
  tran 0.1n 150n
  meas tran decided find v(out) at=140n
  let lower = $lower_kept
  let upper = $upper_kept
  let trials = $trials_kept
  let trial = $trial_kept
  let high = decided gt v(vddd)[0] / 2
  let bracket_errors = $bracket_errors_kept
  if trials = 0
    let bracket_errors = bracket_errors + high
  else
    if trials = 1
      let bracket_errors = bracket_errors + 1 - high
    else
      if high
        let upper = trial
      else
        let lower = trial
      end
    end
  end
  let trials = trials + 1
  set lower_kept = "$&lower"
  set upper_kept = "$&upper"
  set trials_kept = "$&trials"
  set bracket_errors_kept = "$&bracket_errors"
end
let bracket_errors = $bracket_errors_kept
if bracket_errors > 0
  echo "comparator: offset lies outside +-2 mV"
  quit 1
end
let offset_mv = ($lower_kept + $upper_kept) / 2 * 1e3
print offset_mv
quit 0
.endc

.end
