column follower gain, headroom and load saturation at both ends of the column range
Vdda vdda 0 {vdd}
Vfd fd 0 2.5
Vrsb rsb 0 0
Xbias vdda 0 vbn vbnc vbp vbpc bias
Xcolumn vdda 0 fd rsb col vbn vbnc column
Ccolumn col 0 2p

* every fd the pixel can give
.dc Vfd 0.9 {vdd-0.05} 0.002

.control
save all @n.xcolumn.xmcc.nsg13_hv_nmos[ids]
save @n.xcolumn.xmcc.nsg13_hv_nmos[vds] @n.xcolumn.xmcc.nsg13_hv_nmos[vdss]
save @n.xcolumn.xmcs.nsg13_hv_nmos[vds] @n.xcolumn.xmcs.nsg13_hv_nmos[vdss]
run
let supply = v(vdda)
let gain = deriv(v(col))
let load = @n.xcolumn.xmcc.nsg13_hv_nmos[ids]
let cascode_room = @n.xcolumn.xmcc.nsg13_hv_nmos[vds] - @n.xcolumn.xmcc.nsg13_hv_nmos[vdss]
let source_room = @n.xcolumn.xmcs.nsg13_hv_nmos[vds] - @n.xcolumn.xmcs.nsg13_hv_nmos[vdss]
meas dc fd_top find v(fd) when v(col)=1.6
meas dc fd_bottom find v(fd) when v(col)=0.4
meas dc gain_top find gain when v(col)=1.6
meas dc gain_bottom find gain when v(col)=0.4
meas dc load_top find load when v(col)=1.6
meas dc load_bottom find load when v(col)=0.4
meas dc cascode_bottom find cascode_room when v(col)=0.4
meas dc source_bottom find source_room when v(col)=0.4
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

* load saturation at the bottom of the column range
let cascode_margin_mv = cascode_bottom * 1000
let source_margin_mv = source_bottom * 1000
let load_margin_mv = source_margin_mv
if cascode_margin_mv < source_margin_mv
  let load_margin_mv = cascode_margin_mv
end
let load_ua = load_top * 1e6
let load_change_pct = (load_top - load_bottom) / load_top * 100
print gain_top gain_bottom headroom_mv
print load_margin_mv cascode_margin_mv source_margin_mv load_ua load_change_pct
.endc
.end
