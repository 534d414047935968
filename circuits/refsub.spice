* one-bit reference subtractor
* Device sizes are written by sizing/integrator.py from the gm/ID tables; the topology is hand-written.

.subckt refsub vdda vss vcm vrefp vrefn sum rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb

XCR top bottom cap_cmim w=16.3u l=16.3u ; Cr, one unit

* bottom plate
XMRPN bottom rrefp vrefp vss sg13_hv_nmos w=12u l=0.45u ng=2 ; to vrefp
XMRPP bottom rrefpb vrefp vdda sg13_hv_pmos w=12u l=0.45u ng=2 ; to vrefp
XMRNN bottom rrefn vrefn vss sg13_hv_nmos w=12u l=0.45u ng=2 ; to vrefn
XMRNP bottom rrefnb vrefn vdda sg13_hv_pmos w=12u l=0.45u ng=2 ; to vrefn

* top plate
XMTCN top rtcm vcm vss sg13_hv_nmos w=4u l=0.45u ng=1 ; to vcm
XMTCP top rtcmb vcm vdda sg13_hv_pmos w=4u l=0.45u ng=1 ; to vcm
XMTSN top rtsum sum vss sg13_hv_nmos w=4u l=0.45u ng=1 ; to summing node
XMTSP top rtsumb sum vdda sg13_hv_pmos w=4u l=0.45u ng=1 ; to summing node

.ends refsub
