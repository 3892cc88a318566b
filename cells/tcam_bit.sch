v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tcam_bit.sch  ternary bit, two gain cells and search stacks} -320 -380 0 0 0.4 0.4 {}
T {Value cell pairs with the SLB search device and complement cell with SL,
so a stack conducts exactly on a mismatch. Both cells low store don't care.} -320 -340 0 0 0.25 0.25 {}
T {W/L = 0.15/1.0 sets the unit stack current (about 17 uA at tt).
The channel of every unmasked search device hangs on the ML, and its
capacitance per unit current grows as L squared, so L stays short.} 260 -120 0 0 0.25 0.25 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=WL}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=WD}
C {ipin.sym} -280 -200 0 0 {name=p3 lab=WDB}
C {ipin.sym} -280 -170 0 0 {name=p4 lab=SL}
C {ipin.sym} -280 -140 0 0 {name=p5 lab=SLB}
C {iopin.sym} -280 -110 0 1 {name=p6 lab=ML}
C {iopin.sym} -280 -80 0 1 {name=p7 lab=VSS}
C {gain_cell.sym} -40 60 0 0 {name=xvalue}
C {lab_pin.sym} -120 40 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -120 60 0 0 {name=l2 lab=WD}
C {lab_pin.sym} 40 40 0 1 {name=l3 lab=xv}
C {lab_pin.sym} 40 80 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=Msearch_v l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -90 0 1 {name=l5 lab=ML}
C {lab_pin.sym} 160 -60 0 0 {name=l6 lab=SLB}
C {lab_pin.sym} 200 -30 0 1 {name=l7 lab=xv}
C {lab_pin.sym} 200 -60 0 1 {name=l8 lab=VSS}
C {gain_cell.sym} -40 260 0 0 {name=xcomplement}
C {lab_pin.sym} -120 240 0 0 {name=l9 lab=WL}
C {lab_pin.sym} -120 260 0 0 {name=l10 lab=WDB}
C {lab_pin.sym} 40 240 0 1 {name=l11 lab=xc}
C {lab_pin.sym} 40 280 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=Msearch_c l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 110 0 1 {name=l13 lab=ML}
C {lab_pin.sym} 160 140 0 0 {name=l14 lab=SL}
C {lab_pin.sym} 200 170 0 1 {name=l15 lab=xc}
C {lab_pin.sym} 200 140 0 1 {name=l16 lab=VSS}
