* column channel: bias, column, integrator, comparator and interface

.subckt channel vdda vddd vss fd rsb col vrefp vrefn ramp clk5 clk20
+ intreset csen swap cren pedestal subtract stage2 decision

* bias and column
Xbias vdda vss vbn vbnc vbp vbpc bias
Xcolumn vdda vss fd rsb col vbn vbnc column

* integrator
* vcm is tied to vrefp here; the integrator keeps its own vcm port so that the settling bench can step it.
Xintegrator vdda vss vrefp vrefp vrefn col vint vbn vbnc vbp vbpc
+ ir irb scol scolb sref srefb stcm stcmb stsum stsumb
+ rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb integrator

* comparator
Xcomparator vdda vddd vss vint ramp strobe decision vbn vbp comparator

* sequencer outputs into the level shifters
Xbuf1 intreset_d intreset vddd vss sg13g2_buf_1
Xbuf2 csen_d csen vddd vss sg13g2_buf_1
Xbuf3 swap_d swap vddd vss sg13g2_buf_1
Xbuf4 cren_d cren vddd vss sg13g2_buf_1
Xbuf5 pedestal_d pedestal vddd vss sg13g2_buf_1
Xbuf6 subtract_d subtract vddd vss sg13g2_buf_1
Xbuf7 stage2_d stage2 vddd vss sg13g2_buf_1

* clk20 reaches the interface only in stage two, where it strobes the comparator
Xgate clk20_gated clk20 stage2_d vddd vss sg13g2_and2_1

Xinterface vdda vddd vss clk5 clk20_gated intreset_d csen_d swap_d cren_d pedestal_d subtract_d stage2_d
+ ir irb scol scolb sref srefb stcm stcmb stsum stsumb
+ rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb strobe levelshift

* wire loads
* Estimated from a 300 um column pitch run: about 0.1 fF/um for the bias lines and the switch
* gates, 20 fF where vint crosses to the comparator.
Cvint vint vss 20f
Cvbn vbn vss 30f
Cvbnc vbnc vss 30f
Cvbp vbp vss 30f
Cvbpc vbpc vss 30f
Cdecision decision vss 5f

.ends channel
