* level shifters, phase generator, switch-gate logic and drivers
* Device sizes are written by sizing/levelshift.py from the gm/ID tables; the topology is hand-written.

.subckt levelshift vdda vddd vss clk5 clk20 intreset csen swap cren pedestal subtract stage2
+ ir irb scol scolb sref srefb stcm stcmb stsum stsumb rrefp rrefpb rrefn rrefnb rtcm rtcmb
+ rtsum rtsumb strobe

* level shifters
* Two 4 um pull-downs overcome a weak 0.5/2 um PMOS cross pair even at sf_cold. The second
* pull-down has its gate on vddd and its source on the input, so it conducts while the input is
* low. That replaces the usual 1.2 V input inverter, and the sequencer's buffer sinks its current
* for the few ns of each falling edge.
Xk5n1 k5b clk5 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xk5n2 k5 vddd clk5 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xk5p1 k5b k5 vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xk5p2 k5 k5b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xk20n1 k20b clk20 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xk20n2 k20 vddd clk20 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xk20p1 k20b k20 vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xk20p2 k20 k20b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrsn1 rsb intreset vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrsn2 rs vddd intreset vss sg13_hv_nmos w=4u l=0.45u ng=1
Xrsp1 rsb rs vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xrsp2 rs rsb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xcsn1 csb csen vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xcsn2 cs vddd csen vss sg13_hv_nmos w=4u l=0.45u ng=1
Xcsp1 csb cs vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xcsp2 cs csb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xswn1 swb swap vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xswn2 sw vddd swap vss sg13_hv_nmos w=4u l=0.45u ng=1
Xswp1 swb sw vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xswp2 sw swb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xcrn1 crb cren vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xcrn2 cr vddd cren vss sg13_hv_nmos w=4u l=0.45u ng=1
Xcrp1 crb cr vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xcrp2 cr crb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xpdn1 pdb pedestal vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpdn2 pd vddd pedestal vss sg13_hv_nmos w=4u l=0.45u ng=1
Xpdp1 pdb pd vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xpdp2 pd pdb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xsbn1 sbb subtract vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xsbn2 sb vddd subtract vss sg13_hv_nmos w=4u l=0.45u ng=1
Xsbp1 sbb sb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xsbp2 sb sbb vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xs2n1 s2b stage2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
Xs2n2 s2 vddd stage2 vss sg13_hv_nmos w=4u l=0.45u ng=1
Xs2p1 s2b s2 vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
Xs2p2 s2 s2b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* non-overlapping phases
* The slow series pull-ups and the timing caps delay only the rising edges of p1 and p2, which
* makes the non-overlap gap.
Xnor1a nor1m k5b vdda vdda sg13_hv_pmos w=1u l=2u ng=1 ; slow rise, sets the gap
Xnor1b nor1 p2 nor1m vdda sg13_hv_pmos w=1u l=2u ng=1 ; slow rise, sets the gap
Xnor1c nor1 k5b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xnor1d nor1 p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xgap1 nor1 vss cap_cmim w=5.5u l=5.5u ; timing cap
Xp1b1 p1b nor1 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xp1b2 p1b nor1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xp11 p1 p1b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xp12 p1 p1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xnor2a nor2m k5 vdda vdda sg13_hv_pmos w=1u l=2u ng=1 ; slow rise, sets the gap
Xnor2b nor2 p1 nor2m vdda sg13_hv_pmos w=1u l=2u ng=1 ; slow rise, sets the gap
Xnor2c nor2 k5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xnor2d nor2 p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xgap2 nor2 vss cap_cmim w=5.5u l=5.5u ; timing cap
Xp2b1 p2b nor2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xp2b2 p2b nor2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xp21 p2 p2b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xp22 p2 p2b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* switch-gate logic and drivers
* Every driver below has about 50 fF of switch gate and wire to charge.

* integrator reset
Xir1 ir rsb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xir2 ir rsb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xirb1 irb rs vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xirb2 irb rs vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* sampling capacitor, top plate
Xstcm1 stcm cs vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstcm2 stcm p1b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstcm3 stcm cs stcmx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xstcm4 stcmx p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xstcmb1 stcmb stcm vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstcmb2 stcmb stcm vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xstsum1 stsumb cs vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstsum2 stsumb p2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstsum3 stsumb cs stsumx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xstsum4 stsumx p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xstsumi1 stsum stsumb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xstsumi2 stsum stsumb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* sampling capacitor, bottom plate; swap exchanges the phases
Xmcol1 mcol swb p1 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xmcol2 mcol sw p1 vdda sg13_hv_pmos w=1u l=0.45u ng=1
Xmcol3 mcol sw p2 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xmcol4 mcol swb p2 vdda sg13_hv_pmos w=1u l=0.45u ng=1
Xscol1 scolb cs vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xscol2 scolb mcol vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xscol3 scolb cs scolx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xscol4 scolx mcol vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xscoli1 scol scolb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xscoli2 scol scolb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xmref1 mref swb p2b vss sg13_hv_nmos w=1u l=0.45u ng=1
Xmref2 mref sw p2b vdda sg13_hv_pmos w=1u l=0.45u ng=1
Xmref3 mref sw p1b vss sg13_hv_nmos w=1u l=0.45u ng=1
Xmref4 mref swb p1b vdda sg13_hv_pmos w=1u l=0.45u ng=1
Xsref1 sref cs vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xsref2 sref mref vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xsref3 sref cs srefx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsref4 srefx mref vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xsrefb1 srefb sref vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xsrefb2 srefb sref vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* reference capacitor, top plate
Xrtcm1 rtcm cr vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtcm2 rtcm p1b vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtcm3 rtcm cr rtcmx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrtcm4 rtcmx p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrtcmb1 rtcmb rtcm vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtcmb2 rtcmb rtcm vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xrtsum1 rtsumb cr vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtsum2 rtsumb p2 vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtsum3 rtsumb cr rtsumx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrtsum4 rtsumx p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrtsumi1 rtsum rtsumb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrtsumi2 rtsum rtsumb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* reference capacitor, bottom plate
* With pedestal and subtract both high, rrefn stays open and only rrefp closes, so the two
* references are never shorted; the sequencer never asserts both.
Xrrefp1 rrefpm pd vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefp2 rrefpm p1 vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefp3 rrefpb sb rrefpm vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefp4 rrefpb p2 rrefpm vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefp5 rrefpb pd rrefpx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefp6 rrefpx p1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefp7 rrefpb sb rrefpy vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefp8 rrefpy p2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefpi1 rrefp rrefpb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrrefpi2 rrefp rrefpb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
Xrrefn1 rrefnm pd vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefn2 rrefnm p2b vdda vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefn3 rrefn sb rrefnm vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefn4 rrefn p1b rrefnm vdda sg13_hv_pmos w=4u l=0.45u ng=1
Xrrefn5 rrefn pd rrefnx vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefn6 rrefnx p2b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefn7 rrefn sb rrefny vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefn8 rrefny p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
Xrrefnb1 rrefnb rrefn vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
Xrrefnb2 rrefnb rrefn vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* comparator strobe
Xmstb1 mstb s2b p1 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xmstb2 mstb s2 p1 vdda sg13_hv_pmos w=1u l=0.45u ng=1
Xmstb3 mstb s2 k20 vss sg13_hv_nmos w=1u l=0.45u ng=1
Xmstb4 mstb s2b k20 vdda sg13_hv_pmos w=1u l=0.45u ng=1
Xstrobeb1 strobeb mstb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 ; predriver
Xstrobeb2 strobeb mstb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; predriver
Xstrobe1 strobe strobeb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 ; comparator strobe and wire
Xstrobe2 strobe strobeb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; comparator strobe and wire

* wiring
Cp1 p1 vss 10f ; phase line across the block
Cp1b p1b vss 10f ; phase line across the block
Cp2 p2 vss 10f ; phase line across the block
Cp2b p2b vss 10f ; phase line across the block
Ccs cs vss 5f ; enable to four gates

.ends levelshift
