* bench model of one pixel's floating diffusion, reset and transfer gate

.subckt pixel vdda vss rail pd rstb txb fd
* A PMOS transfer gate passes every fd level of the reset window; an NMOS one from a vdda gate
* stops near 2.4 V, so the zero-scale signal level could not be set.
CFD fd vss 1.6f ; floating diffusion
XMRST fd rstb rail vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ; reset from rail, active low
XMTX fd txb pd vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ; transfer gate, active low
.ends pixel
