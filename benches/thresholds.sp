OTA offset and comparator thresholds of both stages, channel blocks on transistors

* The levels are searched inside one transient that stops at every decision, because the integrator
* state that stage one needs takes cycles to build and a reset would build it again for each trial.
* Cycle k starts at 10 + 200 k ns; p1 switches close at 0 ns and open at 75 ns, p2 switches at 100 and
* 175 ns, and the stage-one strobe is high from 25 to 50 ns, where the sequencer registers the decision.
* cycle 0: a signal-phase cycle from the integrator reset lifts vint by 75 mV to vth
* 260 to 660 ns: stage two with the capacitors idle, eight strobes, the ramp stepped 25 ns ahead of each
* cycles 4 to 9: final-decision cycles with no subtraction, five stage-one decisions in cycles 5 to 9
* cycles 10 to 21: four trials of three cycles, one adding a reference charge as the pedestal does, one
* subtracting, and one whose stage-one decision follows the subtraction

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

* shared ramp through 1 kohm into its line; the control section steps it with 1 ns edges
Vramp ramp_source 0 PWL(0 1.675 1 1.675)
Rramp ramp_source ramp 1k
Cramp ramp 0 1p

* sequencer lines through 200 ohm with the bridge's 0.3 ns edges, from the plan above
* The operating point is taken with the integrator in reset and the capacitors idle, as in a conversion.
* LINES

Xchannel vdda vddd 0 fd rsb col vrefp vrefn ramp ir stcm stsum scol sref rtcm rtsum rrefp rrefn strobe
+ decision channel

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
* Stage two stops 1 ns ahead of each ramp step. Stage one stops 70 ns into the p2 before a decision to set
* the ramp, 1 ns ahead of the register edge to see the decision captured, and 70 ns into the p1 to read it.
let when = 234n
repeat 9
  stop when time=$&when
  let when = when + 50n
end
let when = 980n
repeat 5
  stop when time=$&when
  let when = when + 79n
  stop when time=$&when
  let when = when + 21n
  stop when time=$&when
  let when = when + 100n
end
let when = 2380n
repeat 4
  stop when time=$&when
  let when = when + 79n
  stop when time=$&when
  let when = when + 21n
  stop when time=$&when
  let when = when + 500n
end
tran 1n 4300n 0 5n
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
      echo "FAIL: the stage-two decision is not settled 24 ns after its strobe"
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

* stage one, after final-decision cycles with no subtraction and then after subtracting ones
* The held vint of the next p1 is the p2 level plus what the top plates' charge leaves, taken from
* the cycle before (1.1 mV at first). The first two trials after no subtraction lie 1.2 mV above the
* stage-two threshold and 1.5 mV either side of that, which brackets a difference of -0.3 to 2.7 mV at
* once. The trials after a subtraction start from the threshold found without.
let left = 1.1m
let trial = (stage2_lower + stage2_upper)/2 + 1.2m
let step = 1.5m
let group = 0
let trials1 = vector(9)
let decisions1 = vector(9)
let index = 0
repeat 2
  let lower = -1
  let upper = 1
  let seen_low = 0
  let seen_high = 0
  let first = index
  let limit = 5 - group
  let done = 0
  repeat 5
  if done < limit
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
      echo "FAIL: the stage-one decision is not settled 70 ns into p1"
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
    let done = done + 1
    resume
  end
  end
  if seen_low = 0 or seen_high = 0
    echo "FAIL: the stage-one search found no flip"
    quit 1
  end

  * A bracket at odds with the trials means the decisions did not flip at one level.
  let bad = 0
  let k = first
  repeat 5
    if k < first + limit
      if decisions1[k] = 1 and (trials1[k] < upper - 1u)
        let bad = 1
      end
      if decisions1[k] = 0 and (trials1[k] > lower + 1u)
        let bad = 1
      end
    end
    let k = k + 1
  end
  if upper <= lower or bad
    echo "FAIL: the stage-one decisions do not flip at one level"
    quit 1
  end
  if group = 0
    let stage1_lower = lower
    let stage1_upper = upper
    let trial = (lower + upper)/2
    let step = 1m
  else
    let subtract_lower = lower
    let subtract_upper = upper
  end
  let group = group + 1
end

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
if stage2_upper <= stage2_lower or bad
  echo "FAIL: the stage-two decisions do not flip at one level"
  quit 1
end

* OTA offset at the end of the last p2 with no subtraction, as the summing node holds it against vcm
meas tran sum_end find v(xchannel.xintegrator.sum) at=1780n
meas tran vcm_end find v(vrefp) at=1780n
meas tran vint_end find v(xchannel.vint) at=1780n
meas tran vint_held find v(xchannel.vint) at=1880n

* The row reads the stage-one threshold that lies further from the stage-two one.
let ota_offset_mv = (sum_end - vcm_end)*1e3
let stage1_mv = (stage1_lower + stage1_upper)/2*1e3
let subtract_mv = (subtract_lower + subtract_upper)/2*1e3
let stage2_mv = (stage2_lower + stage2_upper)/2*1e3
let plain_mv = stage1_mv - stage2_mv
let after_subtract_mv = subtract_mv - stage2_mv
let difference_mv = plain_mv
let worst_mv = stage1_mv
if abs(after_subtract_mv) > abs(plain_mv)
  let difference_mv = after_subtract_mv
  let worst_mv = subtract_mv
end
let resolution_mv = max(max(stage1_upper - stage1_lower, subtract_upper - subtract_lower), stage2_upper - stage2_lower)/2*1e3
let glitch_left_mv = (vint_held - vint_end)*1e3
echo "ota_offset_mv = $&ota_offset_mv"
echo "stage1_plain_mv = $&stage1_mv"
echo "stage1_subtract_mv = $&subtract_mv"
echo "stage1_threshold_mv = $&worst_mv"
echo "stage2_threshold_mv = $&stage2_mv"
echo "difference_plain_mv = $&plain_mv"
echo "difference_subtract_mv = $&after_subtract_mv"
echo "threshold_difference_mv = $&difference_mv"
echo "threshold_resolution_mv = $&resolution_mv"
echo "glitch_left_mv = $&glitch_left_mv"
quit 0
.endc

.end
