v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_stack.sch  always-on core with binary trim legs} -320 -420 0 0 0.4 0.4 {}
T {One replica gain cell under an always-on core and three legs, each leg's gate on its trim bit.
The legs are thick-oxide devices: their lower gate capacitance and drive give 1/16, 2/16 and
4/16 of a unit at tt with L of 4, 2 and 1 um, where thin-oxide legs needed up to 21.5 um
and took several ns to charge. Their weight follows the corner (0.05 unit a code at ss,
0.09 at ff), which the trim of each part absorbs. The core is thin oxide, so the half unit
tracks the stacks. On the ML the stack is held off by its gates (ON and T tied to VSS),
so the ML never sees the code.} -320 -380 0 0 0.25 0.25 {}
T {Because the legs weigh almost twice as much at ff as at ss, the code that centres the
reference spreads over the corners in proportion to itself. The core is therefore drawn
at 3.9 um, a little over a quarter unit, so that the centre lies near code 3.5 at tt and
between 2.4 and 5.0 from ff to ss, which the level procedure rounds to codes 2 and 5, two
from either end of the range. At 4.5 um it lay at 6 at ss and sf, one code from the end.} -320 200 0 0 0.25 0.25 {}
T {always-on core, gate on ON} 120 -150 0 0 0.2 0.2 {}
T {4/16 leg} 340 -150 0 0 0.2 0.2 {}
T {2/16 leg} 560 -150 0 0 0.2 0.2 {}
T {1/16 leg} 780 -150 0 0 0.2 0.2 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=WL}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=WBL}
C {ipin.sym} -280 -200 0 0 {name=p3 lab=T0}
C {ipin.sym} -280 -170 0 0 {name=p4 lab=T1}
C {ipin.sym} -280 -140 0 0 {name=p5 lab=T2}
C {iopin.sym} -280 -110 0 1 {name=p6 lab=LINE}
C {ipin.sym} -280 -80 0 0 {name=p7 lab=ON}
C {iopin.sym} -280 -50 0 1 {name=p8 lab=VSS}
C {gain_cell.sym} -40 80 0 0 {name=xreplica}
C {lab_pin.sym} -120 60 0 0 {name=l1 lab=WL}
C {lab_pin.sym} -120 80 0 0 {name=l2 lab=WBL}
C {lab_pin.sym} 40 60 0 1 {name=l3 lab=x}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=Mcore l=3.9u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -90 0 1 {name=l5 lab=LINE}
C {lab_pin.sym} 120 -60 0 0 {name=l6 lab=ON}
C {lab_pin.sym} 160 -30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 160 -60 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -60 0 0 {name=Mleg4 l=1.0u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 1 {name=l9 lab=LINE}
C {lab_pin.sym} 340 -60 0 0 {name=l10 lab=T2}
C {lab_pin.sym} 380 -30 0 1 {name=l11 lab=x}
C {lab_pin.sym} 380 -60 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -60 0 0 {name=Mleg2 l=2.0u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -90 0 1 {name=l13 lab=LINE}
C {lab_pin.sym} 560 -60 0 0 {name=l14 lab=T1}
C {lab_pin.sym} 600 -30 0 1 {name=l15 lab=x}
C {lab_pin.sym} 600 -60 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 0 0 {name=Mleg1 l=4.0u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l17 lab=LINE}
C {lab_pin.sym} 780 -60 0 0 {name=l18 lab=T0}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=x}
C {lab_pin.sym} 820 -60 0 1 {name=l20 lab=VSS}
