v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_stack.sch  reference stack on a replica gain cell} -320 -380 0 0 0.4 0.4 {}
T {The word's own WL writes the replica at every write (WBL at VDD on the RL,
at VSS on the ML), so its gate carries the data cells' write level,
coupling drop and droop.} -320 -340 0 0 0.25 0.25 {}
T {Unit search device, as in tcam_bit.} 260 -60 0 0 0.25 0.25 {}
C {ipin.sym} -280 -240 0 0 {name=p1 lab=WL}
C {ipin.sym} -280 -210 0 0 {name=p2 lab=WBL}
C {ipin.sym} -280 -180 0 0 {name=p3 lab=EN}
C {iopin.sym} -280 -150 0 1 {name=p4 lab=LINE}
C {iopin.sym} -280 -120 0 1 {name=p5 lab=VSS}
C {gain_cell.sym} -40 60 0 0 {name=xreplica}
C {lab_pin.sym} -120 40 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -120 60 0 0 {name=l2 lab=WBL}
C {lab_pin.sym} 40 40 0 1 {name=l3 lab=x}
C {lab_pin.sym} 40 80 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=Msearch l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l5 lab=LINE}
C {lab_pin.sym} 160 -60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 200 -60 0 1 {name=l8 lab=VSS}
