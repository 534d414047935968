* constant-gm bias with start-up
* Device sizes are written by sizing/bias.py from the gm/ID tables; the topology is hand-written.

.subckt bias vdda vss vbn vbnc vbp vbpc

* beta multiplier core
XMN1 vbn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 ; unit density, half Iu
XMN2 vbp vbn src vss sg13_hv_nmos w=16u l=2u ng=4 ; K = 4 times MN1
XR1 src vss vss rppd w=1u l=84.6u b=0 ; sets Iu through gm of MN1
XMP1 vbn vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 ; unit density, half Iu
XMP2 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 ; unit density, half Iu

* NMOS cascode gate
* The replica cascode sits on a resistor, so its source follows I*R, which tracks the unit overdrive.
XMP3 vbnc vbp vdda vdda sg13_hv_pmos w=12u l=2u ng=1 ; half Iu into replica
XMN3 vbnc vbnc ncs vss sg13_hv_nmos w=4u l=1u ng=1 ; replica cascode, unit density
XR2 ncs vss vss rppd w=1u l=273u b=0 ; unit drain above vdsat

* PMOS cascode gate
XMN4 vbpc vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 ; half Iu from replica
XMP4 vbpc vbpc pcs vdda sg13_hv_pmos w=12u l=1u ng=1 ; replica cascode, unit density
XR3 vdda pcs vss rppd w=1u l=282u b=0 ; unit drain below vdda - vdsat

* start-up
* MS1 pulls vbn up and vbp down while vbn is near ground; MS3 shuts it off once the core runs.
XMS1 vbp start vbn vss sg13_hv_nmos w=1u l=1u ng=1 ; start-up injector
XMS2 start vss vdda vdda sg13_hv_pmos w=0.4u l=100u ng=1 ; weak pull-up, about 0.4 uA
XMS3 start vbn vss vss sg13_hv_nmos w=4u l=1u ng=1 ; sense running core

.ends bias
