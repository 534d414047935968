level shifters, phase generator and switch gates

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}

xdut vdda vddd 0 clk5 clk20 intreset csen swap cren pedestal subtract stage2
+ ir irb scol scolb sref srefb stcm stcmb stsum stsumb rrefp rrefpb rrefn rrefnb rtcm rtcmb
+ rtsum rtsumb strobe levelshift

* switch gates and their wiring
cir ir 0 50f
cirb irb 0 50f
cscol scol 0 50f
cscolb scolb 0 50f
csref sref 0 50f
csrefb srefb 0 50f
cstcm stcm 0 50f
cstcmb stcmb 0 50f
cstsum stsum 0 50f
cstsumb stsumb 0 50f
crrefp rrefp 0 50f
crrefpb rrefpb 0 50f
crrefn rrefn 0 50f
crrefnb rrefnb 0 50f
crtcm rtcm 0 50f
crtcmb rtcmb 0 50f
crtsum rtsum 0 50f
crtsumb rtsumb 0 50f
* comparator strobe input and its route
cstrobe strobe 0 15f

* clocks, rising edges aligned
vclk5 clk5_src 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
rclk5 clk5_src clk5 200
vclk20 clk20_src 0 pulse(0 {vddd} 100n 1n 1n 24n 50n)
rclk20 clk20_src clk20 200

* controls, set 50 ns into a clk5 cycle
* 100 to 350 ns: integrator reset. 350 to 750 ns: pedestal with both capacitors enabled.
* 750 to 1150 ns: swapped sampling, subtraction, stage two. From 1150 ns: all idle.
.param h={vddd}
vintreset intreset_src 0 pwl(0 {h} 350n {h} 351n 0)
vcsen csen_src 0 pwl(0 0 350n 0 351n {h} 1150n {h} 1151n 0)
vswap swap_src 0 pwl(0 0 750n 0 751n {h} 1150n {h} 1151n 0)
vcren cren_src 0 pwl(0 0 350n 0 351n {h} 1150n {h} 1151n 0)
vpedestal pedestal_src 0 pwl(0 0 350n 0 351n {h} 750n {h} 751n 0)
vsubtract subtract_src 0 pwl(0 0 750n 0 751n {h} 1150n {h} 1151n 0)
vstage2 stage2_src 0 pwl(0 0 750n 0 751n {h} 1150n {h} 1151n 0)
rintreset intreset_src intreset 200
rcsen csen_src csen 200
rswap swap_src swap 200
rcren cren_src cren 200
rpedestal pedestal_src pedestal 200
rsubtract subtract_src subtract 200
rstage2 stage2_src stage2 200

.option method=gear reltol=1e-4

.control
save clk5 clk20 intreset csen swap cren pedestal subtract stage2 i(vsupply) i(vlogic)
save ir irb scol scolb sref srefb stcm stcmb stsum stsumb rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb strobe
tran 0.5n 1300n
meas tran analog_current avg i(vsupply) from=100n to=1300n
meas tran logic_current avg i(vlogic) from=100n to=1300n
let current_ua = -(analog_current + logic_current) * 1e6

* thresholds from the supplies of this corner
let half_d = vecmax(v(clk5)) / 2
let half_a = vecmax(v(stcm)) / 2

* shift delay, clk5 in to p1's switch gate (stcm while csen is high)
let rise_shift = -1
let fall_shift = -1
meas tran rise_shift trig v(clk5) val=$&half_d td=490n rise=1 targ v(stcm) val=$&half_a td=490n rise=1
meas tran fall_shift trig v(clk5) val=$&half_d td=590n fall=1 targ v(stcm) val=$&half_a td=590n fall=1
if rise_shift <= 0 or fall_shift <= 0 or rise_shift > 50n or fall_shift > 50n
  echo "levelshift: no clean clk5 to stcm edge"
  quit 1
end
let shift_ns = max(rise_shift, fall_shift) * 1e9

* non-overlap: last opening switch gate to first closing one, plain and b alike
* In the pedestal cycle at 500 ns scol and rrefp follow p1, in the swapped subtract cycle at
* 900 ns sref and rrefn do; the top-plate switches follow p1 (cm) and p2 (sum) in both.
let nonoverlap = 1
foreach edge 490 590 890 990
  if $edge = 490
    set closing = ( stcm stcmb rtcm rtcmb scol scolb rrefp rrefpb )
    set opening = ( stsum stsumb rtsum rtsumb sref srefb rrefn rrefnb )
  end
  if $edge = 590
    set closing = ( stsum stsumb rtsum rtsumb sref srefb rrefn rrefnb )
    set opening = ( stcm stcmb rtcm rtcmb scol scolb rrefp rrefpb )
  end
  if $edge = 890
    set closing = ( stcm stcmb rtcm rtcmb sref srefb rrefn rrefnb )
    set opening = ( stsum stsumb rtsum rtsumb scol scolb rrefp rrefpb )
  end
  if $edge = 990
    set closing = ( stsum stsumb rtsum rtsumb scol scolb rrefp rrefpb )
    set opening = ( stcm stcmb rtcm rtcmb sref srefb rrefn rrefnb )
  end
  let after = $edge * 1e-9
  let first_close = 1
  let last_open = 0
  foreach gate $closing
    let crossed = -1
    meas tran crossed when v($gate)=$&half_a td=$&after cross=1
    if crossed < 0
      echo "levelshift: $gate did not switch after $edge ns"
      quit 1
    end
    let first_close = min(first_close, crossed)
  end
  foreach gate $opening
    let crossed = -1
    meas tran crossed when v($gate)=$&half_a td=$&after cross=1
    if crossed < 0
      echo "levelshift: $gate did not switch after $edge ns"
      quit 1
    end
    let last_open = max(last_open, crossed)
  end
  let nonoverlap = min(nonoverlap, first_close - last_open)
end
let nonoverlap_ns = nonoverlap * 1e9
print shift_ns nonoverlap_ns current_ua

* logic check against the switch equations, four samples in each clk5 cycle
* linearize makes a new plot, so the figures above are printed first
linearize
let half_d = vecmax(v(clk5)) / 2
let half_a = vecmax(v(stcm)) / 2
let logic_errors = 0
let samples = 0
foreach start 100 300 500 700 900 1100
  foreach offset 65 85 165 185
    let at = ($start + $offset) * 2
    let p1 = v(clk5)[at] gt half_d
    let p2 = not p1
    let fast = v(clk20)[at] gt half_d
    let rs = v(intreset)[at] gt half_d
    let cs = v(csen)[at] gt half_d
    let sw = v(swap)[at] gt half_d
    let cr = v(cren)[at] gt half_d
    let pd = v(pedestal)[at] gt half_d
    let sb = v(subtract)[at] gt half_d
    let s2 = v(stage2)[at] gt half_d
    let want_ir = rs
    let want_scol = cs and ((sw and p2) or (not sw and p1))
    let want_sref = not cs or ((sw and p1) or (not sw and p2))
    let want_stcm = not cs or p1
    let want_stsum = cs and p2
    let want_rtcm = not cr or p1
    let want_rtsum = cr and p2
    let want_rrefp = (pd and p1) or (sb and p2)
    let want_rrefn = not (pd or sb) or (pd and p2) or (sb and p1)
    let want_strobe = (s2 and fast) or (not s2 and p1)
    let want_irb = not want_ir
    let want_scolb = not want_scol
    let want_srefb = not want_sref
    let want_stcmb = not want_stcm
    let want_stsumb = not want_stsum
    let want_rtcmb = not want_rtcm
    let want_rtsumb = not want_rtsum
    let want_rrefpb = not want_rrefp
    let want_rrefnb = not want_rrefn
    foreach gate ir irb scol scolb sref srefb stcm stcmb stsum stsumb rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb
      if (v($gate)[at] gt half_a) ne want_$gate
        let logic_errors = logic_errors + 1
        echo "levelshift: $gate wrong at $start + $offset ns"
      end
    end
    if (v(strobe)[at] gt half_a) ne want_strobe
      let logic_errors = logic_errors + 1
      echo "levelshift: strobe wrong at $start + $offset ns"
    end
    let samples = samples + 1
  end
end
if samples ne 24
  echo "levelshift: logic check incomplete"
  quit 1
end

print logic_errors
quit 0
.endc

.end
