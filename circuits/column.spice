* pixel readout path and column load
* Device sizes are written by sizing/column.py from the gm/ID tables; the topology is hand-written.

.subckt column vdda vss fd rsb col vbn vbnc

* pixel
* A PMOS select passes the full vdda to the follower's drain. An NMOS select there would
* leave the follower in triode at the top of the reset window at ss_cold.
XMRS drain rsb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2 ; row select, small drop
XMSF drain fd col vss sg13_hv_nmos w=10u l=0.45u ng=2 ; follower, 350 uS at ss_cold
CDRAIN drain vss 5f ; pixel supply wiring

* column load
XMCS tail vbn vss vss sg13_hv_nmos w=40u l=2u ng=5 ; 5 Iu, 30 uA at ss_cold
XMCC col vbnc tail vss sg13_hv_nmos w=40u l=1u ng=5 ; load cascode, 5 units

.ends column
