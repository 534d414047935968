* level shifters and switch-gate drivers
* Device sizes are written by sizing/levelshift.py from the gm/ID tables; the topology is hand-written.

.subckt levelshift vdda vddd vss ir_n stcm_n stsum_n scol_n sref_n rtcm_n rtsum_n rrefp_n rrefn_n strobe_n
+ ir irb stcm stcmb stsum stsumb scol scolb sref srefb rtcm rtcmb rtsum rtsumb rrefp rrefpb rrefn rrefnb strobe

* Each input comes low-active from the sequencer's output inverter. Two 4 um pull-downs overcome a weak
* 0.5/2 um PMOS cross pair even at sf_cold. The second pull-down has its gate on vddd and its source on the
* input, so it conducts while the input is low. That replaces a 1.2 V input inverter, and the sequencer's
* inverter sinks its current for the few ns of each edge. A switch's two gates always move one inverter
* delay apart, each driving the other's inverter, so their feedthrough nearly cancels on a floating plate.
* Driven from the two cross-pair nodes, the PMOS gate led the NMOS gate by the cross pair's slow edge as a
* switch opened, and the NMOS gate's feedthrough alone moved a capacitor with both plates floating by about
* 0.5 V (design notes, Unbalanced switch gates).
* Bottom-plate lines (scol, sref, rrefp, rrefn) and ir: the cross pair's low node drives the NMOS gate's
* inverter, which follows the slow flip of the cross pair as the switch opens.
* Top-plate lines (stcm, stsum, rtcm, rtsum): the high node, which the 4 um pull-down drops at once as the
* line falls, drives the PMOS gate's inverter. So a top plate opens about one cross-pair flip before the
* bottom plate of the same phase, and the bottom switch's charge finds the top plate already floating.

* integrator reset
Xirn1 ir_h ir_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xirn2 ir_l vddd ir_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xirp1 ir_h ir_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xirp2 ir_l ir_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xir1 ir ir_l vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xir2 ir ir_l vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xirb1 irb ir vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xirb2 irb ir vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cs top plate to vcm
Xstcmn1 stcm_h stcm_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xstcmn2 stcm_l vddd stcm_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xstcmp1 stcm_h stcm_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xstcmp2 stcm_l stcm_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xstcm1 stcm stcmb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstcm2 stcm stcmb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xstcmb1 stcmb stcm_h vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstcmb2 stcmb stcm_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cs top plate to the summing node
Xstsumn1 stsum_h stsum_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xstsumn2 stsum_l vddd stsum_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xstsump1 stsum_h stsum_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xstsump2 stsum_l stsum_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xstsum1 stsum stsumb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstsum2 stsum stsumb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xstsumb1 stsumb stsum_h vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstsumb2 stsumb stsum_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cs bottom plate to the column
Xscoln1 scol_h scol_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xscoln2 scol_l vddd scol_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xscolp1 scol_h scol_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xscolp2 scol_l scol_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xscol1 scol scol_l vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xscol2 scol scol_l vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xscolb1 scolb scol vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xscolb2 scolb scol vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cs bottom plate to vrefp
Xsrefn1 sref_h sref_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xsrefn2 sref_l vddd sref_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xsrefp1 sref_h sref_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xsrefp2 sref_l sref_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xsref1 sref sref_l vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xsref2 sref sref_l vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xsrefb1 srefb sref vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xsrefb2 srefb sref vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cr top plate to vcm
Xrtcmn1 rtcm_h rtcm_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrtcmn2 rtcm_l vddd rtcm_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrtcmp1 rtcm_h rtcm_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrtcmp2 rtcm_l rtcm_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrtcm1 rtcm rtcmb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtcm2 rtcm rtcmb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xrtcmb1 rtcmb rtcm_h vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtcmb2 rtcmb rtcm_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cr top plate to the summing node
Xrtsumn1 rtsum_h rtsum_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrtsumn2 rtsum_l vddd rtsum_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrtsump1 rtsum_h rtsum_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrtsump2 rtsum_l rtsum_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrtsum1 rtsum rtsumb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtsum2 rtsum rtsumb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xrtsumb1 rtsumb rtsum_h vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtsumb2 rtsumb rtsum_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cr bottom plate to vrefp
Xrrefpn1 rrefp_h rrefp_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrrefpn2 rrefp_l vddd rrefp_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrrefpp1 rrefp_h rrefp_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrrefpp2 rrefp_l rrefp_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrrefp1 rrefp rrefp_l vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrrefp2 rrefp rrefp_l vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xrrefpb1 rrefpb rrefp vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrrefpb2 rrefpb rrefp vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* Cr bottom plate to vrefn
Xrrefnn1 rrefn_h rrefn_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrrefnn2 rrefn_l vddd rrefn_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrrefnp1 rrefn_h rrefn_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrrefnp2 rrefn_l rrefn_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrrefn1 rrefn rrefn_l vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrrefn2 rrefn rrefn_l vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xrrefnb1 rrefnb rrefn vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrrefnb2 rrefnb rrefn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* comparator strobe
Xstroben1 strobe_h strobe_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xstroben2 strobe_l vddd strobe_n vss sg13_hv_nmos w=4u l=0.45u ng=1
Xstrobep1 strobe_h strobe_l vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xstrobep2 strobe_l strobe_h vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xstrobe1 strobe strobe_l vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstrobe2 strobe strobe_l vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends levelshift
