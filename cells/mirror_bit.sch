v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_bit.sch  reference-line copy of a bit's search stacks} -320 -380 0 0 0.4 0.4 {}
T {Same search devices and storage devices as tcam_bit, storage gates grounded,
so the RL carries the ML's search channels and stack nodes for any mask.} -320 -340 0 0 0.25 0.25 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=SL}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=SLB}
C {iopin.sym} -280 -200 0 1 {name=p3 lab=RL}
C {iopin.sym} -280 -170 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Msearch_v l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=RL}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=SLB}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=xv}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=Mstore_v l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l5 lab=xv}
C {lab_pin.sym} -20 40 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=Msearch_c l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l9 lab=RL}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=SL}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=xc}
C {lab_pin.sym} 260 -60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 40 0 0 {name=Mstore_c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 10 0 1 {name=l13 lab=xc}
C {lab_pin.sym} 220 40 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 260 70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 40 0 1 {name=l16 lab=VSS}
