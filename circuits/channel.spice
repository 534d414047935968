* column channel: bias, column, integrator, comparator and interface

.subckt channel vdda vddd vss fd rsb col vrefp vrefn ramp
+ ir stcm stsum scol sref rtcm rtsum rrefp rrefn strobe decision

* bias and column
Xbias vdda vss vbn vbnc vbp vbpc bias
Xcolumn vdda vss fd rsb col vbn vbnc column

* integrator
* vcm is tied to vrefp here; the integrator keeps its own vcm port so that the settling bench can step it.
Xintegrator vdda vss vrefp vrefp vrefn col vint vbn vbnc vbp vbpc
+ gir girb gscol gscolb gsref gsrefb gstcm gstcmb gstsum gstsumb
+ grrefp grrefpb grrefn grrefnb grtcm grtcmb grtsum grtsumb integrator

* comparator
Xcomparator vdda vddd vss vint ramp gstrobe decision vbn vbp comparator

* sequencer output drivers, in the logic supply
Xdrive1 ir_n ir vddd vss sg13g2_inv_1
Xdrive2 stcm_n stcm vddd vss sg13g2_inv_1
Xdrive3 stsum_n stsum vddd vss sg13g2_inv_1
Xdrive4 scol_n scol vddd vss sg13g2_inv_1
Xdrive5 sref_n sref vddd vss sg13g2_inv_1
Xdrive6 rtcm_n rtcm vddd vss sg13g2_inv_1
Xdrive7 rtsum_n rtsum vddd vss sg13g2_inv_1
Xdrive8 rrefp_n rrefp vddd vss sg13g2_inv_1
Xdrive9 rrefn_n rrefn vddd vss sg13g2_inv_1
Xdrive10 strobe_n strobe vddd vss sg13g2_inv_1

* level shifters and switch-gate drivers
Xinterface vdda vddd vss ir_n stcm_n stsum_n scol_n sref_n rtcm_n rtsum_n rrefp_n rrefn_n strobe_n
+ gir girb gstcm gstcmb gstsum gstsumb gscol gscolb gsref gsrefb grtcm grtcmb grtsum grtsumb grrefp grrefpb grrefn grrefnb gstrobe levelshift

* wire loads
* The strip is about 240 um wide, with the column and bias at the top, the integrator (231 x 121 um) below
* them, and the comparator, the interface and the sequencer below the integrator. A switch-gate line runs
* about 200 um of Metal2 and Metal3 from the interface to its gate, a sequencer output or the decision about
* 100 um, and vint about 200 um to the comparator, at about 0.1 fF/um. The bias lines also run to the column.
Cvint vint vss 20f
Cvbn vbn vss 30f
Cvbnc vbnc vss 30f
Cvbp vbp vss 30f
Cvbpc vbpc vss 30f
Cdecision decision vss 10f
Cgstrobe gstrobe vss 10f
Cgir gir vss 20f
Cgirb girb vss 20f
Cgstcm gstcm vss 20f
Cgstcmb gstcmb vss 20f
Cgstsum gstsum vss 20f
Cgstsumb gstsumb vss 20f
Cgscol gscol vss 20f
Cgscolb gscolb vss 20f
Cgsref gsref vss 20f
Cgsrefb gsrefb vss 20f
Cgrtcm grtcm vss 20f
Cgrtcmb grtcmb vss 20f
Cgrtsum grtsum vss 20f
Cgrtsumb grtsumb vss 20f
Cgrrefp grrefp vss 20f
Cgrrefpb grrefpb vss 20f
Cgrrefn grrefn vss 20f
Cgrrefnb grrefnb vss 20f
Cir_n ir_n vss 10f
Cstcm_n stcm_n vss 10f
Cstsum_n stsum_n vss 10f
Cscol_n scol_n vss 10f
Csref_n sref_n vss 10f
Crtcm_n rtcm_n vss 10f
Crtsum_n rtsum_n vss 10f
Crrefp_n rrefp_n vss 10f
Crrefn_n rrefn_n vss 10f
Cstrobe_n strobe_n vss 10f

.ends channel
