v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_stack_rl.sch  RL test stack on a replica gain cell} -320 -420 0 0 0.4 0.4 {}
T {The replica is the gain cell's own three devices drawn out, so that a second
storage device can share its node. The word's own WL writes it at every write
(WBL at VDD where the stack's test pin switches it on, at VSS for the copy held
off on the other line). Its node carries two storage gates, and so twice a data
cell's gate leakage.} -320 -380 0 0 0.25 0.25 {}
T {Every device of the data stack twice over in series, so the stack is the unit
stack at twice the length and its current is half a unit at every corner to
first order. With 1.0 um search devices it conducts 0.53 unit at tt, the
short-channel excess of the doubled stack, so they are drawn at 1.03 um. Its
shift at compare then lies within 2.4 mV of half the step at every corner but
ff, where it falls 3.3 mV short at D_HR 3 (trim bench, extracted slice): the
doubled stack leaves saturation at a higher line level than the unit stack,
most of all at ff. The ML's stack moves its line through the upper half of a
step and the RL's through the lower half, where the steps are smaller, so the
ML's is drawn 0.05 um longer.} 280 -240 0 0 0.25 0.25 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=WL}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=WBL}
C {ipin.sym} -280 -200 0 0 {name=p3 lab=EN}
C {iopin.sym} -280 -170 0 1 {name=p4 lab=LINE}
C {iopin.sym} -280 -140 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 60 0 0 {name=Mwrite l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -100 30 0 1 {name=l1 lab=WBL}
C {lab_pin.sym} -140 60 0 0 {name=l2 lab=WL}
C {lab_pin.sym} -100 90 0 1 {name=l3 lab=sn}
C {lab_pin.sym} -100 60 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -40 180 0 0 {name=Cstore model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 150 0 1 {name=l5 lab=sn}
C {lab_pin.sym} -40 210 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -120 0 0 {name=Msearch_upper l=1.03u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l7 lab=LINE}
C {lab_pin.sym} 160 -120 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 200 -90 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 200 -120 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -30 0 0 {name=Msearch_lower l=1.03u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -60 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 160 -30 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 200 0 0 1 {name=l13 lab=y}
C {lab_pin.sym} 200 -30 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=Mstore_upper l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 30 0 1 {name=l15 lab=y}
C {lab_pin.sym} 160 60 0 0 {name=l16 lab=sn}
C {lab_pin.sym} 200 90 0 1 {name=l17 lab=x}
C {lab_pin.sym} 200 60 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 150 0 0 {name=Mstore l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 120 0 1 {name=l19 lab=x}
C {lab_pin.sym} 160 150 0 0 {name=l20 lab=sn}
C {lab_pin.sym} 200 180 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 200 150 0 1 {name=l22 lab=VSS}
