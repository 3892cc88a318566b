v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_latch.sch  clocked comparator with SR latch} -320 -420 0 0 0.4 0.4 {}
T {nMOS-input StrongARM with a NAND SR latch. INP above INN pulls outn low and sets FLAG.
The 2 um2 input pair keeps the offset sigma near 4 mV and still conducts at a 0.45 V common mode.
Separate instances throughout, so every device draws its own mismatch.} -320 -380 0 0 0.25 0.25 {}
C {ipin.sym} -280 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -270 0 0 {name=p2 lab=INN}
C {ipin.sym} -280 -240 0 0 {name=p3 lab=CLK}
C {opin.sym} -280 -210 0 0 {name=p4 lab=FLAG}
C {iopin.sym} -280 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -280 -150 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mtail l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {tail, 2 fingers} 30 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=Min_p l=0.5u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 1 {name=l5 lab=di_p}
C {lab_pin.sym} 240 -100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 280 -70 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 280 -100 0 1 {name=l8 lab=VSS}
T {2 um2 input pair} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=Min_n l=0.5u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=l9 lab=di_n}
C {lab_pin.sym} 500 -100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 540 -70 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 540 -100 0 1 {name=l12 lab=VSS}
T {2 um2 input pair} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=Mlatch_np l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 760 -100 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 800 -70 0 1 {name=l15 lab=di_p}
C {lab_pin.sym} 800 -100 0 1 {name=l16 lab=VSS}
T {regeneration pair} 810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mlatch_nn l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 60 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 90 0 1 {name=l19 lab=di_n}
C {lab_pin.sym} 20 60 0 1 {name=l20 lab=VSS}
T {regeneration pair} 30 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 60 0 0 {name=Mlatch_pp l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 240 60 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 280 30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 280 60 0 1 {name=l24 lab=VDD}
T {regeneration pair} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 60 0 0 {name=Mlatch_pn l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 90 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 500 60 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 540 30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 540 60 0 1 {name=l28 lab=VDD}
T {regeneration pair} 550 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 60 0 0 {name=Mpre_outn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 90 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 760 60 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 800 30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 800 60 0 1 {name=l32 lab=VDD}
T {precharge} 810 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mpre_outp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VDD}
T {precharge} 30 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=Mpre_dip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l37 lab=di_p}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 280 190 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=VDD}
T {precharge} 290 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=Mpre_din l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l41 lab=di_n}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 540 190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=VDD}
T {precharge} 550 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=Mset_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l45 lab=q}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 800 250 0 1 {name=l47 lab=set_mid}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=VSS}
T {SR latch, set side} 810 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=Mset_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l49 lab=set_mid}
C {lab_pin.sym} -20 380 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 380 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 380 0 0 {name=Mset_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l53 lab=q}
C {lab_pin.sym} 240 380 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 280 350 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 280 380 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 380 0 0 {name=Mset_fbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l57 lab=q}
C {lab_pin.sym} 500 380 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 540 350 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 540 380 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 380 0 0 {name=Mreset_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 350 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 760 380 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 800 410 0 1 {name=l63 lab=reset_mid}
C {lab_pin.sym} 800 380 0 1 {name=l64 lab=VSS}
T {SR latch, reset side} 810 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=Mreset_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l65 lab=reset_mid}
C {lab_pin.sym} -20 540 0 0 {name=l66 lab=q}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 540 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 540 0 0 {name=Mreset_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 240 540 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 280 510 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 280 540 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 540 0 0 {name=Mreset_fbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 500 540 0 0 {name=l74 lab=q}
C {lab_pin.sym} 540 510 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 540 540 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=Mout_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 1 {name=l77 lab=FLAG}
C {lab_pin.sym} 760 540 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 800 570 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 800 540 0 1 {name=l80 lab=VSS}
T {output inverter} 810 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Mout_p l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l81 lab=FLAG}
C {lab_pin.sym} -20 700 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 20 670 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l84 lab=VDD}
