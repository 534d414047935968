* pixel readout path and column load
* Device sizes are written by sizing/column.py from the gm/ID tables; the topology is hand-written.

.subckt column vdda vss fd rsb col vbn vbnc

* pixel
* A PMOS select passes the full vdda to the follower's drain. An NMOS select there would
* leave the follower in triode at the top of the reset window at ss_cold.
XMRS drain rsb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 ; row select, small drop
XMSF drain fd col vss sg13_hv_nmos w=10u l=0.45u ng=2 ; follower, 350 uS at ss_cold
CDRAIN drain vss 5f ; pixel supply wiring

* load bias
* The bias block's vbn and vbnc leave no room for two saturated devices under a 0.4 V column,
* so the load takes both gates from a local replica at an eighth of the unit density.
XMBS copy vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 ; half Iu, as the core's MN1
XMBC mirror vbnc copy vss sg13_hv_nmos w=4u l=1u ng=1 ; its cascode, as the bias block's mirrors
XMBP mirror mirror vdda vdda sg13_hv_pmos w=12u l=2u ng=2 ; PMOS mirror, 2:1
XMBM vbc mirror vdda vdda sg13_hv_pmos w=6u l=2u ng=1 ; quarter Iu into the replica
XRB vbc vbs vss rppd w=1u l=329u b=0 ; puts the cascode gate above the source gate
* The column's kicks reach vbc through the wide cascode's Cgd, and vbc sees about 100 kohm, so
* it would recover over tens of ns; the capacitor ties it to vbs at those frequencies.
XCB vbc vbs cap_cmim w=20u l=20u
XMLC vbs vbc replica vss sg13_hv_nmos w=16u l=1u ng=2 ; replica cascode
XMLS replica vbs vss vss sg13_hv_nmos w=16u l=2u ng=2 ; replica source

* column load
XMCS tail vbs vss vss sg13_hv_nmos w=320u l=2u ng=40 ; 20 replicas
XMCC col vbc tail vss sg13_hv_nmos w=320u l=1u ng=40 ; load cascode, 20 replicas
.ends column
