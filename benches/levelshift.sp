level shifters and switch-gate drivers, break-before-make at every edge of a pair

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}

* the sequencer's ten lines through 200 ohm, into the channel's 1.2 V inverters as in circuits/channel.spice
* Each pair swaps with the sequencer's 25 ns gap: at 300 ns the p1 side of every pair opens and at 325 ns the
* p2 side closes; at 400 ns the p2 side opens and at 425 ns the p1 side closes. All four pairs swap together,
* as in a conversion, so they share the supply's bounce. ir opens at 200 ns; strobe pulses in p2 and p1.
.param h={vddd}
vir ir_src 0 pwl(0 {h} 200n {h} 200.3n 0)
vstcm stcm_src 0 pwl(0 {h} 300n {h} 300.3n 0 425n 0 425.3n {h})
vrtcm rtcm_src 0 pwl(0 {h} 300n {h} 300.3n 0 425n 0 425.3n {h})
vsref sref_src 0 pwl(0 {h} 300n {h} 300.3n 0 425n 0 425.3n {h})
vrrefn rrefn_src 0 pwl(0 {h} 300n {h} 300.3n 0 425n 0 425.3n {h})
vstsum stsum_src 0 pwl(0 0 325n 0 325.3n {h} 400n {h} 400.3n 0)
vrtsum rtsum_src 0 pwl(0 0 325n 0 325.3n {h} 400n {h} 400.3n 0)
vscol scol_src 0 pwl(0 0 325n 0 325.3n {h} 400n {h} 400.3n 0)
vrrefp rrefp_src 0 pwl(0 0 325n 0 325.3n {h} 400n {h} 400.3n 0)
vstrobe strobe_src 0 pwl(0 0 350n 0 350.3n {h} 375n {h} 375.3n 0 450n 0 450.3n {h} 475n {h} 475.3n 0)
rir ir_src ir 200
rstcm stcm_src stcm 200
rrtcm rtcm_src rtcm 200
rsref sref_src sref 200
rrrefn rrefn_src rrefn 200
rstsum stsum_src stsum 200
rrtsum rtsum_src rtsum 200
rscol scol_src scol 200
rrrefp rrefp_src rrefp 200
rstrobe strobe_src strobe 200

xdrive1 ir_n ir vddd 0 sg13g2_inv_1
xdrive2 stcm_n stcm vddd 0 sg13g2_inv_1
xdrive3 stsum_n stsum vddd 0 sg13g2_inv_1
xdrive4 scol_n scol vddd 0 sg13g2_inv_1
xdrive5 sref_n sref vddd 0 sg13g2_inv_1
xdrive6 rtcm_n rtcm vddd 0 sg13g2_inv_1
xdrive7 rtsum_n rtsum vddd 0 sg13g2_inv_1
xdrive8 rrefp_n rrefp vddd 0 sg13g2_inv_1
xdrive9 rrefn_n rrefn vddd 0 sg13g2_inv_1
xdrive10 strobe_n strobe vddd 0 sg13g2_inv_1
* 1.2 V wires from the inverters to the shifters, as in the channel
cir_n ir_n 0 10f
cstcm_n stcm_n 0 10f
cstsum_n stsum_n 0 10f
cscol_n scol_n 0 10f
csref_n sref_n 0 10f
crtcm_n rtcm_n 0 10f
crtsum_n rtsum_n 0 10f
crrefp_n rrefp_n 0 10f
crrefn_n rrefn_n 0 10f
cstrobe_n strobe_n 0 10f

xdut vdda vddd 0 ir_n stcm_n stsum_n scol_n sref_n rtcm_n rtsum_n rrefp_n rrefn_n strobe_n
+ gir girb gstcm gstcmb gstsum gstsumb gscol gscolb gsref gsrefb grtcm grtcmb grtsum grtsumb
+ grrefp grrefpb grrefn grrefnb gstrobe levelshift

* switch gates and their wiring, 50 fF a line as the drivers are sized for (the channel's wire is 20 fF of it)
cgir gir 0 50f
cgirb girb 0 50f
cgscol gscol 0 50f
cgscolb gscolb 0 50f
cgsref gsref 0 50f
cgsrefb gsrefb 0 50f
cgstcm gstcm 0 50f
cgstcmb gstcmb 0 50f
cgstsum gstsum 0 50f
cgstsumb gstsumb 0 50f
cgrrefp grrefp 0 50f
cgrrefpb grrefpb 0 50f
cgrrefn grrefn 0 50f
cgrrefnb grrefnb 0 50f
cgrtcm grtcm 0 50f
cgrtcmb grtcmb 0 50f
cgrtsum grtsum 0 50f
cgrtsumb grtsumb 0 50f
* comparator strobe input and its route
cgstrobe gstrobe 0 15f

.option method=gear reltol=1e-4

.control
save ir stcm stsum scol sref rtcm rtsum rrefp rrefn strobe i(vsupply) i(vlogic)
save gir girb gscol gscolb gsref gsrefb gstcm gstcmb gstsum gstsumb grrefp grrefpb grrefn grrefnb
save grtcm grtcmb grtsum grtsumb gstrobe
tran 0.05n 550n
meas tran analog_current avg i(vsupply) from=100n to=550n
meas tran logic_current avg i(vlogic) from=100n to=550n
let current_ua = -(analog_current + logic_current) * 1e6

* the delivered levels: the line sources and the supplies this corner gave
let high_d = vecmax(v(ir))
let high_a = vecmax(v(gir))
let half_d = high_d / 2
let half_a = high_a / 2
print high_d high_a

* Break-before-make. A transmission gate conducts from the moment its NMOS gate rises past 10 % of vdda or its
* PMOS gate falls past 90 %, and stops only once both are past the other way. The gap of an edge is the first
* of those moments on the closing switch less the last of them on the opening one; each pair's figure is the
* lesser of its two edges.
let off_n = 0.1 * high_a
let off_p = 0.9 * high_a
let gap_refs = 1e9
let gap_sample_bottom = 1e9
let gap_sample_top = 1e9
let gap_reference_top = 1e9
set pairs = ( refs sample_bottom sample_top reference_top )
set earlies = ( rrefn sref stcm rtcm )
set lates = ( rrefp scol stsum rtsum )
foreach k 1 2 3 4
  set pair = $pairs[$k]
  set early = $earlies[$k]
  set late = $lates[$k]
  foreach edge 290 390
    if $edge = 290
      set opening = $early
      set closing = $late
    else
      set opening = $late
      set closing = $early
    end
    let after = $edge * 1e-9
    let n_off = -1
    let p_off = -1
    let n_on = -1
    let p_on = -1
    meas tran n_off when v(g$opening)=$&off_n td=$&after fall=1
    meas tran p_off when v(g{$opening}b)=$&off_p td=$&after rise=1
    meas tran n_on when v(g$closing)=$&off_n td=$&after rise=1
    meas tran p_on when v(g{$closing}b)=$&off_p td=$&after fall=1
    if n_off <= after or p_off <= after or n_on <= after or p_on <= after
      echo "levelshift: a gate of $opening or $closing did not switch after $edge ns"
      quit 1
    end
    let gap = (min(n_on, p_on) - max(n_off, p_off)) * 1e9
    echo "levelshift: $opening opens, $closing closes after $edge ns, gap $&gap ns"
    let gap_{$pair} = min(gap_{$pair}, gap)
  end
end
let gap_refs_ns = gap_refs
let gap_sample_bottom_ns = gap_sample_bottom
let gap_sample_top_ns = gap_sample_top
let gap_reference_top_ns = gap_reference_top

* shift delay: a line at half of vddd to its switch gate at half of vdda, the longest of every edge
let shift = 0
foreach line stcm stsum scol sref rtcm rtsum rrefp rrefn
  foreach edge 290 390
    let after = $edge * 1e-9
    let delay = -1
    meas tran delay trig v($line) val=$&half_d td=$&after cross=1 targ v(g$line) val=$&half_a td=$&after cross=1
    if delay <= 0 or delay > 30n
      echo "levelshift: no clean $line edge after $edge ns"
      quit 1
    end
    let shift = max(shift, delay)
  end
end
foreach edge 190 340 365
  let after = $edge * 1e-9
  let delay = -1
  if $edge = 190
    meas tran delay trig v(ir) val=$&half_d td=$&after cross=1 targ v(gir) val=$&half_a td=$&after cross=1
  else
    meas tran delay trig v(strobe) val=$&half_d td=$&after cross=1 targ v(gstrobe) val=$&half_a td=$&after cross=1
  end
  if delay <= 0 or delay > 30n
    echo "levelshift: no clean edge after $edge ns"
    quit 1
  end
  let shift = max(shift, delay)
end
let shift_ns = shift * 1e9
print gap_refs_ns gap_sample_bottom_ns gap_sample_top_ns gap_reference_top_ns shift_ns current_ua

* logic: every gate against its line, and every b gate against the inverse, in the middle of each 25 ns slot
* linearize makes a new plot, so the figures above are printed first
linearize
let half_d = vecmax(v(ir)) / 2
let half_a = vecmax(v(gir)) / 2
let logic_errors = 0
let samples = 0
foreach at 150 240 290 312 340 362 390 412 440 462 490
  let index = $at * 20
  foreach line ir stcm stsum scol sref rtcm rtsum rrefp rrefn
    set bar = g{$line}b
    let want = v($line)[index] gt half_d
    if (v(g$line)[index] gt half_a) ne want
      let logic_errors = logic_errors + 1
      echo "levelshift: g$line wrong at $at ns"
    end
    if (v($bar)[index] gt half_a) eq want
      let logic_errors = logic_errors + 1
      echo "levelshift: $bar wrong at $at ns"
    end
  end
  if (v(gstrobe)[index] gt half_a) ne (v(strobe)[index] gt half_d)
    let logic_errors = logic_errors + 1
    echo "levelshift: gstrobe wrong at $at ns"
  end
  let samples = samples + 1
end
if samples ne 11
  echo "levelshift: logic check incomplete"
  quit 1
end

print logic_errors
quit 0
.endc

.end
