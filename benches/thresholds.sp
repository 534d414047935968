OTA offset and comparator thresholds of both stages, channel blocks on transistors

* The levels are searched inside one transient that stops at every decision, because the integrator
* state that stage one needs takes cycles to build and a reset would build it again for each trial.
* cycle 0 (p2 110 to 210 ns): a signal-phase cycle from the integrator reset lifts vint by 75 mV to vth
* 260 to 660 ns: stage two with the capacitors idle, eight clk20 strobes from 260 ns, the ramp stepped
* at each clk20 fall (stage2 is already high in cycle 0, whose strobes are not read)
* from 660 ns: final-decision cycles with no subtraction, five stage-one strobes from 810 ns

.include circuits/channel.spice

* Without rshunt the operating point failed for some fd levels. It moves vint by about 1 uV/us.
.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(xchannel.vbn)=0.82

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* references through 20 ohm
Vrefp vrefp_source 0 1.6
Rrefp vrefp_source vrefp 20
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 20

* column held at 1.0 V from a settled fd, with its 2 pF line
Vfd fd_source 0 1.93
Rfd fd_source fd 10k
Vrsb rsb 0 0
Ccolumn col 0 2p

* clocks through 200 ohm with 1 ns edges, rising edges aligned
Vclk5 clk5_source 0 PULSE(0 {vddd} 10n 1n 1n 99n 200n)
Rclk5 clk5_source clk5 200
Vclk20 clk20_source 0 PULSE(0 {vddd} 10n 1n 1n 24n 50n)
Rclk20 clk20_source clk20 200

* shared ramp through 1 kohm into its line; the control section steps it with 1 ns edges
Vramp ramp_source 0 PWL(0 1.675 1 1.675)
Rramp ramp_source ramp 1k
Cramp ramp 0 1p

* sequencer outputs, set 50 ns into a clk5 cycle with the bridge's 0.3 ns edges through 200 ohm
* The operating point is taken in the reset word with the capacitors idle, as in a conversion.
Vintreset intreset_source 0 PWL(0 {vddd} 60n {vddd} 60.3n 0)
Vcsen csen_source 0 PWL(0 0 60n 0 60.3n {vddd} 260n {vddd} 260.3n 0)
Vswap swap_source 0 PWL(0 0 60n 0 60.3n {vddd} 260n {vddd} 260.3n 0)
Vcren cren_source 0 PWL(0 0 60n 0 60.3n {vddd} 260n {vddd} 260.3n 0 660n 0 660.3n {vddd})
Vpedestal pedestal_source 0 0
Vsubtract subtract_source 0 0
Vstage2 stage2_source 0 PWL(0 0 60n 0 60.3n {vddd} 660n {vddd} 660.3n 0)
Rintreset intreset_source intreset 200
Rcsen csen_source csen 200
Rswap swap_source swap 200
Rcren cren_source cren 200
Rpedestal pedestal_source pedestal 200
Rsubtract subtract_source subtract 200
Rstage2 stage2_source stage2 200

Xchannel vdda vddd 0 fd rsb col vrefp vrefn ramp clk5 clk20
+ intreset csen swap cren pedestal subtract stage2 decision channel

.control
save vddd vrefp col ramp ramp_source decision xchannel.vint xchannel.xintegrator.sum

* fd for a 1.0 V column, by two Newton steps on the operating point
let fd_level = 1.93
repeat 2
  alter vfd dc = $&fd_level
  op
  let fd_level = fd_level + (1.0 - v(col))/0.85
end
alter vfd dc = $&fd_level
if abs(v(col) - 1.0) > 5m
  echo "FAIL: the column reached $&v(col) V against 1.0 V"
  quit 1
end

* pauses
* Stage two stops 1 ns ahead of each clk20 fall, where the ramp steps. Stage one stops 70 ns into
* each p2 to set the ramp, 1 ns ahead of the sequencer's register edge 50 ns into the next p1 to see
* the decision captured, and 95 ns into that p1 to read it. An instant step of a dc source at a clock
* edge stopped two runs with too small a timestep, so the ramp moves by PWL.
let when = 234n
repeat 9
  stop when time=$&when
  let when = when + 50n
end
let when = 780n
repeat 5
  stop when time=$&when
  let when = when + 79n
  stop when time=$&when
  let when = when + 46n
  stop when time=$&when
  let when = when + 75n
end
tran 1n 1710n 0 5n
let logic = v(vddd)[0]/2

* stage two
* A trial is vint less the ramp at the strobe. The search widens its step until the flip is
* bracketed, then halves the bracket, always from the levels as measured.
let lower = -1
let upper = 1
let seen_low = 0
let seen_high = 0
let step = 4m
let trial = 0
let trials2 = vector(8)
let decisions2 = vector(8)
let index = 0
repeat 9
  let last = length(time) - 1
  if index > 0
    let level = v(xchannel.vint)[last] - v(ramp)[last]
    let high = v(decision)[last] gt logic
    if abs(v(decision)[last] - logic) < 0.8*logic
      echo "FAIL: the stage-two decision is not settled 23 ns after its strobe"
      quit 1
    end
    let trials2[index-1] = level
    let decisions2[index-1] = high
    let level_mv = level*1e3
    echo "stage two trial $&index: vint less ramp $&level_mv mV, decision $&high"
    if high
      if seen_high = 0 or level < upper
        let upper = level
      end
      let seen_high = 1
    else
      if seen_low = 0 or level > lower
        let lower = level
      end
      let seen_low = 1
    end
    if seen_high and seen_low
      let trial = (lower + upper)/2
    else
      if seen_high
        let trial = upper - step
      else
        let trial = lower + step
      end
      let step = 2*step
    end
  end
  let index = index + 1
  if index < 9
    let target = v(xchannel.vint)[last] - trial
    let from = v(ramp_source)[last]
    let start = time[last] + 1n
    let finish = start + 1n
    alter @vramp[pwl] = [ 0 $&from $&start $&from $&finish $&target 1 $&target ]
  end
  resume
end
if seen_low = 0 or seen_high = 0
  echo "FAIL: the stage-two search found no flip"
  quit 1
end
let stage2_lower = lower
let stage2_upper = upper

* stage one
* The held vint of the next p1 is the p2 level plus what the top plates' charge leaves, taken from
* the cycle before (1.1 mV at first). The first two trials lie 1.2 mV above the stage-two threshold
* and 1.5 mV either side of that, which brackets a difference of -0.3 to 2.7 mV at once.
let lower = -1
let upper = 1
let seen_low = 0
let seen_high = 0
let step = 1.5m
let trial = (stage2_lower + stage2_upper)/2 + 1.2m
let left = 1.1m
let trials1 = vector(5)
let decisions1 = vector(5)
let index = 0
repeat 5
  let last = length(time) - 1
  let integrated = v(xchannel.vint)[last]
  let target = integrated + left - trial
  let from = v(ramp_source)[last]
  let start = time[last] + 1n
  let finish = start + 1n
  alter @vramp[pwl] = [ 0 $&from $&start $&from $&finish $&target 1 $&target ]
  resume

  * the decision as the sequencer's register edge finds it
  let last = length(time) - 1
  if abs(v(decision)[last] - logic) < 0.8*logic
    echo "FAIL: the stage-one decision is not settled 1 ns ahead of the register edge"
    quit 1
  end
  let captured = v(decision)[last] gt logic
  resume

  let last = length(time) - 1
  let held = v(xchannel.vint)[last]
  let left = held - integrated
  let level = held - v(ramp)[last]
  let high = v(decision)[last] gt logic
  if abs(v(decision)[last] - logic) < 0.8*logic
    echo "FAIL: the stage-one decision is not settled 95 ns into p1"
    quit 1
  end
  if high ne captured
    echo "FAIL: the stage-one decision changed after the register edge"
    quit 1
  end
  let trials1[index] = level
  let decisions1[index] = high
  let level_mv = level*1e3
  echo "stage one trial $&index: held vint less ramp $&level_mv mV, decision $&high"
  if high
    if seen_high = 0 or level < upper
      let upper = level
    end
    let seen_high = 1
  else
    if seen_low = 0 or level > lower
      let lower = level
    end
    let seen_low = 1
  end
  if seen_high and seen_low
    let trial = (lower + upper)/2
  else
    if seen_high
      let trial = upper - step
    else
      let trial = lower + step
    end
    let step = 2*step
  end
  let index = index + 1
  resume
end
if seen_low = 0 or seen_high = 0
  echo "FAIL: the stage-one search found no flip"
  quit 1
end
let stage1_lower = lower
let stage1_upper = upper

* A bracket at odds with the trials means the decisions did not flip at one level.
let bad = 0
let k = 0
repeat 8
  if decisions2[k] = 1 and (trials2[k] < stage2_upper - 1u)
    let bad = 1
  end
  if decisions2[k] = 0 and (trials2[k] > stage2_lower + 1u)
    let bad = 1
  end
  let k = k + 1
end
let k = 0
repeat 5
  if decisions1[k] = 1 and (trials1[k] < stage1_upper - 1u)
    let bad = 1
  end
  if decisions1[k] = 0 and (trials1[k] > stage1_lower + 1u)
    let bad = 1
  end
  let k = k + 1
end
if stage2_upper <= stage2_lower or stage1_upper <= stage1_lower or bad
  echo "FAIL: the decisions do not flip at one level"
  quit 1
end

* OTA offset at the end of the last p2, as the summing node holds it against vcm
meas tran sum_end find v(xchannel.xintegrator.sum) at=1609n
meas tran vcm_end find v(vrefp) at=1609n
meas tran vint_end find v(xchannel.vint) at=1609n
meas tran vint_held find v(xchannel.vint) at=1700n

let ota_offset_mv = (sum_end - vcm_end)*1e3
let stage1_mv = (stage1_lower + stage1_upper)/2*1e3
let stage2_mv = (stage2_lower + stage2_upper)/2*1e3
let difference_mv = stage1_mv - stage2_mv
let resolution_mv = max(stage1_upper - stage1_lower, stage2_upper - stage2_lower)/2*1e3
let glitch_left_mv = (vint_held - vint_end)*1e3
echo "ota_offset_mv = $&ota_offset_mv"
echo "stage1_threshold_mv = $&stage1_mv"
echo "stage2_threshold_mv = $&stage2_mv"
echo "threshold_difference_mv = $&difference_mv"
echo "threshold_resolution_mv = $&resolution_mv"
echo "glitch_left_mv = $&glitch_left_mv"
quit 0
.endc

.end
