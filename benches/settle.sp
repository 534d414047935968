Integrator settling in p2, for a vcm step and for a full-scale column step

* tolerances well inside the 150 uV band of the column step
.option method=gear reltol=1e-5 vntol=1e-7
Vdda vdda 0 {vdd}
Xbias vdda 0 vbn vbnc vbp vbpc bias

* The self-biased core has a second, dead operating point; start Newton near the live one.
.nodeset v(vbn)=0.82

* references, one set for each test so that neither kicks the other
Vrefps vrefps 0 1.6
Rrefpa vrefps vrefpa 20
Rrefpb vrefps vrefpb 20
Vrefns vrefns 0 0.4
Rrefna vrefns vrefna 20
Rrefnb vrefns vrefnb 20

* gate levels and reset, through 200 ohm with 1 ns edges
Vhigh high 0 {vdd}
Vlow low 0 0
Vreset resets 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vresetb resetbs 0 pwl(0 0 100n 0 101n {vdd})

* vcm step test: integrator held in p2 with Cs and Cr on the summing node,
* vcm stepped by +0.39 V at 200 ns and back at 600 ns
Vcmstep vcmas 0 pwl(0 1.405 200n 1.405 201n 1.795 600n 1.795 601n 1.405)
Rcma vcmas vcma 20
Vcola colas 0 1.0
Rcola colas cola 20
Ra1 resets ir_a 200
Ra2 resetbs irb_a 200
Ra3 low scol_a 200
Ra4 high scolb_a 200
Ra5 high sref_a 200
Ra6 low srefb_a 200
Ra7 low stcm_a 200
Ra8 high stcmb_a 200
Ra9 high stsum_a 200
Ra10 low stsumb_a 200
Ra11 low rrefp_a 200
Ra12 high rrefpb_a 200
Ra13 high rrefn_a 200
Ra14 low rrefnb_a 200
Ra15 low rtcm_a 200
Ra16 high rtcmb_a 200
Ra17 high rtsum_a 200
Ra18 low rtsumb_a 200
Xstep vdda 0 vcma vrefpa vrefna cola vinta vbn vbnc vbp vbpc ir_a irb_a scol_a scolb_a sref_a srefb_a
+ stcm_a stcmb_a stsum_a stsumb_a rrefp_a rrefpb_a rrefn_a rrefnb_a rtcm_a rtcmb_a rtsum_a rtsumb_a integrator
Cloada vinta 0 50f

* column test: col falls by 1.0 V from 1.4 V with Cs in p1, then p2 at 1000 ns puts the
* 0.48 pC kick on the column; levels of fd are found below for each corner
Vcmb vcmbs 0 1.6
Rcmb vcmbs vcmb 20
Vfdlevel fdlevel 0 2.5
Vfdstep fds fdlevel pulse(0 -1.0 150n 1n 1n 2u 4u)
Rfd fds fd 20
Rrsb low rsb 200
Xcolumn vdda 0 fd rsb col vbn vbnc column
Ccol col 0 2p
Vp1 p1s 0 pwl(0 {vdd} 1000n {vdd} 1001n 0)
Vp1b p1bs 0 pwl(0 0 1000n 0 1001n {vdd})
Vp2 p2s 0 pwl(0 0 1005n 0 1006n {vdd})
Vp2b p2bs 0 pwl(0 {vdd} 1005n {vdd} 1006n 0)
Rb1 resets ir_b 200
Rb2 resetbs irb_b 200
Rb3 p2s scol_b 200
Rb4 p2bs scolb_b 200
Rb5 p1s sref_b 200
Rb6 p1bs srefb_b 200
Rb7 p1s stcm_b 200
Rb8 p1bs stcmb_b 200
Rb9 p2s stsum_b 200
Rb10 p2bs stsumb_b 200
Rb11 low rrefp_b 200
Rb12 high rrefpb_b 200
Rb13 high rrefn_b 200
Rb14 low rrefnb_b 200
Rb15 high rtcm_b 200
Rb16 low rtcmb_b 200
Rb17 low rtsum_b 200
Rb18 high rtsumb_b 200
Xcolumnstep vdda 0 vcmb vrefpb vrefnb col vintb vbn vbnc vbp vbpc ir_b irb_b scol_b scolb_b sref_b srefb_b
+ stcm_b stcmb_b stsum_b stsumb_b rrefp_b rrefpb_b rrefn_b rrefnb_b rtcm_b rtcmb_b rtsum_b rtsumb_b integrator
Cloadb vintb 0 50f

.control
* fd levels for col = 1.4 V and 0.4 V, by a few Newton steps on the operating point
set fd = 2.5
foreach target 1.4 0.4
  repeat 6
    alter vfdlevel dc = $fd
    op
    let next = $fd + ($target - v(col))/0.85
    set fd = "$&next"
  end
  alter vfdlevel dc = $fd
  op
  let miss = abs(v(col) - $target)
  if miss > 2m
    echo "FAIL: column reached $&v(col) V against $target V"
    quit 1
  end
  if $target > 1
    set fdreset = "$fd"
  else
    set fdsignal = "$fd"
  end
end
let fdstep = $fdsignal - $fdreset
alter vfdlevel dc = $fdreset
alter @vfdstep[pulse] = [ 0 $&fdstep 150n 1n 1n 2u 4u ]
echo "fd_reset_v = $fdreset"
echo "fd_signal_v = $fdsignal"

tran 0.1n 1400n 0 0.2n

* Settling is the last entry into a band of 0.1 % of the final change. The final value is
* taken at the end of each window and must have stopped moving by then.
* vcm up
let from = 200n
let to = 590n
let early = 590n - 30n
let before = -1
let after = -1
let drift = -1
meas tran before find v(vinta) at=$&from
meas tran after find v(vinta) at=$&to
meas tran drift find v(vinta) at=$&early
let band = 1m*abs(after - before)
let error = abs(v(vinta) - after)/band
let last = -1
meas tran last when error=1 cross=last from=$&from to=$&to
if last < 0 or band < 0.1m or abs(drift - after) > 0.5*band
  echo "FAIL: no settling found after the up step"
  quit 1
end
let up_ns = (last - from)/1n
let up_mv = (after - before)/1m
let peak = -1
let trough = -1
meas tran peak max v(vinta) from=$&from to=$&to
meas tran trough min v(vinta) from=$&from to=$&to
if after > before
  let up_over = 100*(peak - after)/(after - before)
else
  let up_over = 100*(trough - after)/(after - before)
end

* vcm down
let from = 600n
let to = 990n
let early = 990n - 30n
let before = -1
let after = -1
let drift = -1
meas tran before find v(vinta) at=$&from
meas tran after find v(vinta) at=$&to
meas tran drift find v(vinta) at=$&early
let band = 1m*abs(after - before)
let error = abs(v(vinta) - after)/band
let last = -1
meas tran last when error=1 cross=last from=$&from to=$&to
if last < 0 or band < 0.1m or abs(drift - after) > 0.5*band
  echo "FAIL: no settling found after the down step"
  quit 1
end
let down_ns = (last - from)/1n
let down_mv = (after - before)/1m
let peak = -1
let trough = -1
meas tran peak max v(vinta) from=$&from to=$&to
meas tran trough min v(vinta) from=$&from to=$&to
if after > before
  let down_over = 100*(peak - after)/(after - before)
else
  let down_over = 100*(trough - after)/(after - before)
end

* column through Cs in p2
let from = 1005n
let to = 1390n
let early = 1390n - 30n
let before = -1
let after = -1
let drift = -1
meas tran before find v(vintb) at=$&from
meas tran after find v(vintb) at=$&to
meas tran drift find v(vintb) at=$&early
let band = 1m*abs(after - before)
let error = abs(v(vintb) - after)/band
let last = -1
meas tran last when error=1 cross=last from=$&from to=$&to
if last < 0 or band < 0.1m or abs(drift - after) > 0.5*band
  echo "FAIL: no settling found after the column step"
  quit 1
end
let column_ns = (last - from)/1n
let column_mv = (after - before)/1m
let peak = -1
let trough = -1
meas tran peak max v(vintb) from=$&from to=$&to
meas tran trough min v(vintb) from=$&from to=$&to
if after > before
  let column_over = 100*(peak - after)/(after - before)
else
  let column_over = 100*(trough - after)/(after - before)
end

let settle = max(up_ns, down_ns)
echo "settle_ns = $&settle"
echo "settle_up_ns = $&up_ns"
echo "settle_down_ns = $&down_ns"
echo "column_ns = $&column_ns"
echo "step_vcm_mv = $&up_mv"
echo "step_column_mv = $&column_mv"

* overshoot past the final value, in percent of the step; with the sampling load on vint
* it shows the closed loop's phase margin
let overshoot = max(up_over, down_over)
echo "overshoot_pct = $&overshoot"
echo "overshoot_up_pct = $&up_over"
echo "overshoot_down_pct = $&down_over"
echo "overshoot_column_pct = $&column_over"
.endc

.end
