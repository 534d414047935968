* switched-capacitor integrator
* Device sizes are written by sizing/integrator.py from the gm/ID tables; the topology is hand-written.

.subckt integrator vdda vss vcm vrefp vrefn col vint vbn vbnc vbp vbpc ir irb scol scolb sref srefb
+ stcm stcmb stsum stsumb rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb

XOTA vdda vss vcm sum vint vbn vbnc vbp vbpc ota
XREF vdda vss vcm vrefp vrefn sum rrefp rrefpb rrefn rrefnb rtcm rtcmb rtsum rtsumb refsub

* Ci, eight units, top plates on the summing node
XCI1 sum vint cap_cmim w=16.3u l=16.3u
XCI2 sum vint cap_cmim w=16.3u l=16.3u
XCI3 sum vint cap_cmim w=16.3u l=16.3u
XCI4 sum vint cap_cmim w=16.3u l=16.3u
XCI5 sum vint cap_cmim w=16.3u l=16.3u
XCI6 sum vint cap_cmim w=16.3u l=16.3u
XCI7 sum vint cap_cmim w=16.3u l=16.3u
XCI8 sum vint cap_cmim w=16.3u l=16.3u

* reset
XMIRN sum ir vint vss sg13_hv_nmos w=4u l=0.45u ng=1 ; reset switch
XMIRP sum irb vint vdda sg13_hv_pmos w=4u l=0.45u ng=1 ; reset switch

* Cs
XCS top bottom cap_cmim w=16.3u l=16.3u ; Cs, one unit
XMSCN bottom scol col vss sg13_hv_nmos w=12u l=0.45u ng=2 ; to column
XMSCP bottom scolb col vdda sg13_hv_pmos w=12u l=0.45u ng=2 ; to column
XMSRN bottom sref vrefp vss sg13_hv_nmos w=12u l=0.45u ng=2 ; to vrefp
XMSRP bottom srefb vrefp vdda sg13_hv_pmos w=12u l=0.45u ng=2 ; to vrefp
XMTCN top stcm vcm vss sg13_hv_nmos w=4u l=0.45u ng=1 ; to vcm
XMTCP top stcmb vcm vdda sg13_hv_pmos w=4u l=0.45u ng=1 ; to vcm
XMTSN top stsum sum vss sg13_hv_nmos w=4u l=0.45u ng=1 ; to summing node
XMTSP top stsumb sum vdda sg13_hv_pmos w=4u l=0.45u ng=1 ; to summing node

.ends integrator
