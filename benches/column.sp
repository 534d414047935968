column follower gain and headroom at both ends of the column range
Vdda vdda 0 {vdd}
Vfd fd 0 2.5
Vrsb rsb 0 0
Xbias vdda 0 vbn vbnc vbp vbpc bias
Xcolumn vdda 0 fd rsb col vbn vbnc column
Ccolumn col 0 2p

* every fd the pixel can give
.dc Vfd 0.9 {vdd-0.05} 0.002

.control
run
let supply = v(vdda)
let gain = deriv(v(col))
meas dc fd_top find v(fd) when v(col)=1.6
meas dc fd_bottom find v(fd) when v(col)=0.4
meas dc gain_top find gain when v(col)=1.6
meas dc gain_bottom find gain when v(col)=0.4
let ok = 1
if fd_top < 1.5
  let ok = 0
end
if gain_top < 0.01
  let ok = 0
end
if ok = 0
  echo column sweep found no valid crossing
  quit 1
end
let headroom_mv = (supply[0] - fd_top) * 1000
print gain_top gain_bottom headroom_mv
.endc
.end
