* folded-cascode OTA, NMOS input, single-ended
* Device sizes are written by sizing/ota.py from the gm/ID tables; the topology is hand-written.

.subckt ota vdda vss inp inn out vbn vbnc vbp vbpc

* input pair and tail
XM1 fa inp tail vss sg13_hv_nmos w=35.2u l=1u ng=2 ; input pair, gm/ID 15 at ss_cold
XM2 fb inn tail vss sg13_hv_nmos w=35.2u l=1u ng=2 ; input pair, gm/ID 15 at ss_cold
XM3 tail vbn vss vss sg13_hv_nmos w=48u l=2u ng=4 ; tail, 6 Iu

* folding sources
* They carry more than the tail, so a fully steered pair never starves a cascode.
XM4 fa vbp vdda vdda sg13_hv_pmos w=156u l=2u ng=8 ; fold source, 6.5 Iu
XM5 fb vbp vdda vdda sg13_hv_pmos w=156u l=2u ng=8 ; fold source, 6.5 Iu

* PMOS cascodes
* Shorter than the bias replica to keep the folding poles high; the width gives the replica's vgs.
XM6 mirror vbpc fa vdda sg13_hv_pmos w=40.7u l=0.6u ng=4 ; cascode, replica vgs
XM7 out vbpc fb vdda sg13_hv_pmos w=40.7u l=0.6u ng=4 ; cascode, replica vgs

* NMOS cascoded mirror
* The mirror devices are long for output resistance at the bottom of the output range.
* That lowers the mirror pole, and the load capacitor keeps the p1 crossover below it.
XM8 mirror vbnc na vss sg13_hv_nmos w=46.7u l=2u ng=4 ; cascode, replica vgs
XM9 out vbnc nb vss sg13_hv_nmos w=46.7u l=2u ng=4 ; cascode, replica vgs
XM10 na mirror vss vss sg13_hv_nmos w=40.2u l=3u ng=4 ; mirror, unit vgs
XM11 nb mirror vss vss sg13_hv_nmos w=40.2u l=3u ng=4 ; mirror, unit vgs

* load compensation
XCc out vss cap_cmim w=27u l=27u ; 1.1 pF, p1 and reset margin

.ends ota
