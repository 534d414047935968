* comparator: two-stage preamplifier, StrongARM latch, SR hold, output to vddd
* Device sizes are written by sizing/comparator.py from the gm/ID tables; the topology is hand-written.

.subckt comparator vdda vddd vss inp inn strobe out vbn vbp

* first stage
* The vbp sources take two thirds of each branch, so the diode loads run at a low gm and the
* stage gains about 8 with no positive feedback.
XMT1 tail1 vbn vss vss sg13_hv_nmos w=16u l=2u ng=1 ; tail, 2 Iu
XM1 pan inp tail1 vss sg13_hv_nmos w=11u l=1u ng=1 ; input pair, gm/ID 15 at ss_cold
XM2 pap inn tail1 vss sg13_hv_nmos w=11u l=1u ng=1 ; input pair, gm/ID 15 at ss_cold
XM3 pan vbp vdda vdda sg13_hv_pmos w=16u l=2u ng=1 ; bleed, 2/3 Iu
XM4 pap vbp vdda vdda sg13_hv_pmos w=16u l=2u ng=1 ; bleed, 2/3 Iu
XM5 pan pan vdda vdda sg13_hv_pmos w=1u l=1u ng=1 ; diode load, gm/ID 5 at ss_cold
XM6 pap pap vdda vdda sg13_hv_pmos w=1u l=1u ng=1 ; diode load, gm/ID 5 at ss_cold

* second stage
* It keeps the latch's kick off the first stage, and its grounded caps set the noise bandwidth.
XMT2 tail2 vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 ; tail, 1 Iu
XM7 pbn pan tail2 vss sg13_hv_nmos w=2u l=1u ng=1 ; gm/ID 10 at ss_cold
XM8 pbp pap tail2 vss sg13_hv_nmos w=2u l=1u ng=1 ; gm/ID 10 at ss_cold
XM9 pbn pbn vdda vdda sg13_hv_pmos w=1u l=1u ng=1 ; diode load, gm/ID 4 at ss_cold
XM10 pbp pbp vdda vdda sg13_hv_pmos w=1u l=1u ng=1 ; diode load, gm/ID 4 at ss_cold
XCN pbn vss cap_cmim w=5u l=5u ; noise bandwidth, kick absorber
XCP pbp vss cap_cmim w=5u l=5u ; noise bandwidth, kick absorber

* StrongARM latch, reset while strobe is low
XL1 lat strobe vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; clocked tail
XL2 dn pbn lat vss sg13_hv_nmos w=2u l=0.45u ng=1 ; latch input
XL3 dp pbp lat vss sg13_hv_nmos w=2u l=0.45u ng=1 ; latch input
XL4 qn qp dn vss sg13_hv_nmos w=1u l=0.45u ng=1 ; regeneration
XL5 qp qn dp vss sg13_hv_nmos w=1u l=0.45u ng=1 ; regeneration
XL6 qn qp vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 ; regeneration
XL7 qp qn vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1 ; regeneration
XL8 qn strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; reset
XL9 qp strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; reset
XL10 dn strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; reset, clears memory
XL11 dp strobe vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 ; reset, clears memory

* latch buffers
* The SR gates load qn and qp by an amount that depends on the held state, which gave the latch
* a memory of the last decision. Equal inverters, both low during reset, isolate them, and their
* low threshold keeps them still while qn and qp fall together at the start of evaluation.
XB1 set qn vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ; low threshold
XB2 set qn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; low threshold
XB3 clear qp vdda vdda sg13_hv_pmos w=0.5u l=0.45u ng=1 ; low threshold
XB4 clear qp vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; low threshold

* SR hold of NOR gates
XS1 sa clear vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XS2 q qb sa vdda sg13_hv_pmos w=2u l=0.45u ng=1
XS3 q clear vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS4 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS5 sb set vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XS6 qb q sb vdda sg13_hv_pmos w=2u l=0.45u ng=1
XS7 qb set vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS8 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* output to the logic supply
* The PMOS sits in its own well on vddd; its gate reaches vdda, which the thick oxide takes.
XO1 out qb vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1 ; 5 fF in 1 ns at ss_cold
XO2 out qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 5 fF in 1 ns at ss_cold

* wiring
Cstrobe strobe vss 5f ; strobe spine over the latch

.ends comparator
