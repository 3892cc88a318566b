v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_cell.sch  2T gain cell with MIM storage} -320 -340 0 0 0.4 0.4 {}
T {Thick-oxide write device. L = 0.6 um holds off the 2.75 V word line at ff.} -100 -260 0 0 0.25 0.25 {}
T {Minimum-area storage gate. Its tunnelling current scales with area,
so the node capacitance comes from the MIM, not from this gate.} 140 -60 0 0 0.25 0.25 {}
T {2 x 2 um MIM (about 6 fF) holds the droop to 6 mV in 5 us at ff, 85 C
(retention bench, schematic) and damps the write-line and stack-node coupling.} 140 100 0 0 0.25 0.25 {}
C {ipin.sym} -280 -240 0 0 {name=p1 lab=WL}
C {iopin.sym} -280 -210 0 1 {name=p2 lab=WBL}
C {iopin.sym} -280 -180 0 1 {name=p3 lab=X}
C {iopin.sym} -280 -150 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -200 0 0 {name=Mwrite l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -230 0 1 {name=l1 lab=WBL}
C {lab_pin.sym} -140 -200 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -100 -170 0 1 {name=l3 lab=sn}
C {lab_pin.sym} -100 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -40 0 0 {name=Mstore l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -70 0 1 {name=l5 lab=X}
C {lab_pin.sym} 60 -40 0 0 {name=l6 lab=sn}
C {lab_pin.sym} 100 -10 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 100 -40 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 120 0 0 {name=Cstore model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 90 0 1 {name=l9 lab=sn}
C {lab_pin.sym} 80 150 0 1 {name=l10 lab=VSS}
