OTA gain and loop stability with the integrator's sampling load

Vdda vdda 0 {vdd}
Xbias vdda 0 vbn vbnc vbp vbpc bias

* The self-biased core has a second, dead operating point; start Newton near the live one.
.nodeset v(vbn)=0.82

* references
Vcms vcms 0 1.6
Rcm vcms vcm 20
Vrefps vrefps 0 1.6
Rrefp vrefps vrefp 20
Vrefns vrefns 0 0.4
Rrefn vrefns vrefn 20
Vcols cols 0 1.0
Rcol cols col 20

* DC gain: a bench servo shifts the output by vtarget - vcm and feeds it back through 1 GH,
* which holds the output at vtarget in DC and leaves the loop open at 1 Hz, where
* v(out)/v(inn) is the OTA's own gain at that output level
Xgain vdda_gain 0 vcm inn_gain out_gain vbn vbnc vbp vbpc ota
* supply current of this OTA alone; device names differ in an extracted netlist
Vsupply_gain vdda vdda_gain 0
Vtarget target 0 1.0
Eservo servo vcm out_gain target 1
Lservo servo inn_gain 1g
Ctest test inn_gain 1
Vtest test vcm dc 0 ac 0
Cload_gain out_gain 0 80f

* Loop gain by double injection at the OTA's inn, which keeps the loading on both sides
* of the break. Rdc gives the floating summing node its DC level, with a pole near 50 Hz.
* Cload stands for the comparator input and the vint wiring.

* p2: Ci in feedback, Cs and Cr on the summing node
Xp2 vdda 0 vcm inn_p2 out_p2 vbn vbnc vbp vbpc ota
Vprobe_p2 inn_p2 sum_p2 dc 0 ac 0
Iprobe_p2 0 sum_p2 dc 0 ac 0
Rdc_p2 out_p2 sum_p2 1g
XCi1_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi2_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi3_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi4_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi5_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi6_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi7_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCi8_p2 sum_p2 out_p2 cap_cmim w=16.3u l=16.3u
XCs_p2 cst_p2 csb_p2 cap_cmim w=16.3u l=16.3u
XCr_p2 crt_p2 crb_p2 cap_cmim w=16.3u l=16.3u
XNir_p2 sum_p2 0 out_p2 0 sg13_hv_nmos w=4u l=0.45u
XPir_p2 sum_p2 vdda out_p2 vdda sg13_hv_pmos w=4u l=0.45u
XNstcm_p2 cst_p2 0 vcm 0 sg13_hv_nmos w=4u l=0.45u
XPstcm_p2 cst_p2 vdda vcm vdda sg13_hv_pmos w=4u l=0.45u
XNstsum_p2 cst_p2 vdda sum_p2 0 sg13_hv_nmos w=4u l=0.45u
XPstsum_p2 cst_p2 0 sum_p2 vdda sg13_hv_pmos w=4u l=0.45u
XNsref_p2 csb_p2 vdda vrefp 0 sg13_hv_nmos w=10u l=0.45u
XPsref_p2 csb_p2 0 vrefp vdda sg13_hv_pmos w=10u l=0.45u
XNscol_p2 csb_p2 0 col 0 sg13_hv_nmos w=10u l=0.45u
XPscol_p2 csb_p2 vdda col vdda sg13_hv_pmos w=10u l=0.45u
XNrtcm_p2 crt_p2 0 vcm 0 sg13_hv_nmos w=4u l=0.45u
XPrtcm_p2 crt_p2 vdda vcm vdda sg13_hv_pmos w=4u l=0.45u
XNrtsum_p2 crt_p2 vdda sum_p2 0 sg13_hv_nmos w=4u l=0.45u
XPrtsum_p2 crt_p2 0 sum_p2 vdda sg13_hv_pmos w=4u l=0.45u
XNrrefp_p2 crb_p2 0 vrefp 0 sg13_hv_nmos w=10u l=0.45u
XPrrefp_p2 crb_p2 vdda vrefp vdda sg13_hv_pmos w=10u l=0.45u
XNrrefn_p2 crb_p2 vdda vrefn 0 sg13_hv_nmos w=10u l=0.45u
XPrrefn_p2 crb_p2 0 vrefn vdda sg13_hv_pmos w=10u l=0.45u
Cwire_p2 sum_p2 0 20f
Cload_p2 out_p2 0 80f

* p1: Ci in feedback, Cs and Cr at vcm
Xp1 vdda 0 vcm inn_p1 out_p1 vbn vbnc vbp vbpc ota
Vprobe_p1 inn_p1 sum_p1 dc 0 ac 0
Iprobe_p1 0 sum_p1 dc 0 ac 0
Rdc_p1 out_p1 sum_p1 1g
XCi1_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi2_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi3_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi4_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi5_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi6_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi7_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCi8_p1 sum_p1 out_p1 cap_cmim w=16.3u l=16.3u
XCs_p1 cst_p1 csb_p1 cap_cmim w=16.3u l=16.3u
XCr_p1 crt_p1 crb_p1 cap_cmim w=16.3u l=16.3u
XNir_p1 sum_p1 0 out_p1 0 sg13_hv_nmos w=4u l=0.45u
XPir_p1 sum_p1 vdda out_p1 vdda sg13_hv_pmos w=4u l=0.45u
XNstcm_p1 cst_p1 vdda vcm 0 sg13_hv_nmos w=4u l=0.45u
XPstcm_p1 cst_p1 0 vcm vdda sg13_hv_pmos w=4u l=0.45u
XNstsum_p1 cst_p1 0 sum_p1 0 sg13_hv_nmos w=4u l=0.45u
XPstsum_p1 cst_p1 vdda sum_p1 vdda sg13_hv_pmos w=4u l=0.45u
XNsref_p1 csb_p1 0 vrefp 0 sg13_hv_nmos w=10u l=0.45u
XPsref_p1 csb_p1 vdda vrefp vdda sg13_hv_pmos w=10u l=0.45u
XNscol_p1 csb_p1 vdda col 0 sg13_hv_nmos w=10u l=0.45u
XPscol_p1 csb_p1 0 col vdda sg13_hv_pmos w=10u l=0.45u
XNrtcm_p1 crt_p1 vdda vcm 0 sg13_hv_nmos w=4u l=0.45u
XPrtcm_p1 crt_p1 0 vcm vdda sg13_hv_pmos w=4u l=0.45u
XNrtsum_p1 crt_p1 0 sum_p1 0 sg13_hv_nmos w=4u l=0.45u
XPrtsum_p1 crt_p1 vdda sum_p1 vdda sg13_hv_pmos w=4u l=0.45u
XNrrefp_p1 crb_p1 0 vrefp 0 sg13_hv_nmos w=10u l=0.45u
XPrrefp_p1 crb_p1 vdda vrefp vdda sg13_hv_pmos w=10u l=0.45u
XNrrefn_p1 crb_p1 vdda vrefn 0 sg13_hv_nmos w=10u l=0.45u
XPrrefn_p1 crb_p1 0 vrefn vdda sg13_hv_pmos w=10u l=0.45u
Cwire_p1 sum_p1 0 20f
Cload_p1 out_p1 0 80f

* reset: switch across Ci, Cs and Cr idle
Xreset vdda 0 vcm inn_reset out_reset vbn vbnc vbp vbpc ota
Vprobe_reset inn_reset sum_reset dc 0 ac 0
Iprobe_reset 0 sum_reset dc 0 ac 0
XCi1_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi2_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi3_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi4_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi5_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi6_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi7_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCi8_reset sum_reset out_reset cap_cmim w=16.3u l=16.3u
XCs_reset cst_reset csb_reset cap_cmim w=16.3u l=16.3u
XCr_reset crt_reset crb_reset cap_cmim w=16.3u l=16.3u
XNir_reset sum_reset vdda out_reset 0 sg13_hv_nmos w=4u l=0.45u
XPir_reset sum_reset 0 out_reset vdda sg13_hv_pmos w=4u l=0.45u
XNstcm_reset cst_reset vdda vcm 0 sg13_hv_nmos w=4u l=0.45u
XPstcm_reset cst_reset 0 vcm vdda sg13_hv_pmos w=4u l=0.45u
XNstsum_reset cst_reset 0 sum_reset 0 sg13_hv_nmos w=4u l=0.45u
XPstsum_reset cst_reset vdda sum_reset vdda sg13_hv_pmos w=4u l=0.45u
XNsref_reset csb_reset vdda vrefp 0 sg13_hv_nmos w=10u l=0.45u
XPsref_reset csb_reset 0 vrefp vdda sg13_hv_pmos w=10u l=0.45u
XNscol_reset csb_reset 0 col 0 sg13_hv_nmos w=10u l=0.45u
XPscol_reset csb_reset vdda col vdda sg13_hv_pmos w=10u l=0.45u
XNrtcm_reset crt_reset vdda vcm 0 sg13_hv_nmos w=4u l=0.45u
XPrtcm_reset crt_reset 0 vcm vdda sg13_hv_pmos w=4u l=0.45u
XNrtsum_reset crt_reset 0 sum_reset 0 sg13_hv_nmos w=4u l=0.45u
XPrtsum_reset crt_reset vdda sum_reset vdda sg13_hv_pmos w=4u l=0.45u
XNrrefp_reset crb_reset 0 vrefp 0 sg13_hv_nmos w=10u l=0.45u
XPrrefp_reset crb_reset vdda vrefp vdda sg13_hv_pmos w=10u l=0.45u
XNrrefn_reset crb_reset vdda vrefn 0 sg13_hv_nmos w=10u l=0.45u
XPrrefn_reset crb_reset 0 vrefn vdda sg13_hv_pmos w=10u l=0.45u
Cwire_reset sum_reset 0 20f
Cload_reset out_reset 0 80f

.control
* voltage injection, then current injection, all three loops at once
alter @vprobe_p2[acmag] = 1
alter @vprobe_p1[acmag] = 1
alter @vprobe_reset[acmag] = 1
ac dec 40 1k 10g
set vrun = "$curplot"
alter @vprobe_p2[acmag] = 0
alter @vprobe_p1[acmag] = 0
alter @vprobe_reset[acmag] = 0
alter @iprobe_p2[acmag] = 1
alter @iprobe_p1[acmag] = 1
alter @iprobe_reset[acmag] = 1
ac dec 40 1k 10g

* T = (Tv Ti - 1)/(Tv + Ti + 2); the first loop is the row's
let first = 1
foreach k p2 p1 reset
  let tv = -{$vrun}.v(sum_{$k})/{$vrun}.v(inn_{$k})
  let ib = -i(vprobe_{$k})
  let ti = (1 - ib)/ib
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let lowdb = tdb[0]
  let lowph = tph[0]
  let ugf = -1
  let phase = -999
  meas ac ugf when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  if ugf < 0 or phase < -900 or lowdb < 20 or abs(lowph) > 45
    echo "FAIL: no unity crossing of the $k loop gain (low $&lowdb dB at $&lowph deg, ugf $&ugf, phase $&phase)"
    quit 1
  end
  let pm = 180 + phase
  let ugfm = ugf/1e6
  if first
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugfm"
  else
    echo "pm_{$k}_deg = $&pm"
    echo "ugf_{$k}_mhz = $&ugfm"
  end
  let first = 0
end
alter @iprobe_p2[acmag] = 0
alter @iprobe_p1[acmag] = 0
alter @iprobe_reset[acmag] = 0

* least gain over the output range, one open-loop point at 1 Hz for each level
alter @vtest[acmag] = 1
set least = 1000
set least21 = 1000
foreach level 0.7 0.75 0.8 0.85 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.85 1.9 1.95 2.0 2.05 2.1
  alter vtarget dc = $level
  op
  let miss = abs(v(out_gain) - $level)
  if miss > 20m
    echo "FAIL: servo left the output $&miss V from $level"
    quit 1
  end
  ac lin 1 1 1
  let g = real(db(v(out_gain)/v(inn_gain)))
  if g < $least21
    set least21 = "$&g"
  end
  if $level le 1.9 and g < $least
    set least = "$&g"
  end
end
echo "gain_db = $least"
echo "gain_2v1_db = $least21"

* power of one OTA with its output at vcm
alter vtarget dc = 1.6
op
let supply = abs(i(vsupply_gain))
let power = supply*v(vdda)/1u
echo "power_uw = $&power"
.endc

.end
