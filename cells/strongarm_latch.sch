v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_latch.sch  clocked comparator with SR latch} -320 -460 0 0 0.4 0.4 {}
T {nMOS-input StrongARM, buffered into a NOR SR latch. INP above INN pulls outn low and sets FLAG.
Offset is worst at the top of the input range, where the input pair runs in triode and the latch pairs weigh most.
The MOS capacitors on di_p and di_n lengthen the integration, which about halves the nMOS latch pair's share
(gate-offset runs of the latch bench at tt, schematic). The inverters give outn and outp the same load in either
SR state, because a NAND latch on outn and outp read offsets of +26 mV on a rising ramp and -22 mV on a falling one
(latch bench at tt, schematic). The sizes trade offset against the decision at a 0.4 V common mode at ss, which must
end before IG falls: 12 um2 input devices met 4 mV but left a flag undecided in the slice bench at ss.
Separate instances throughout, so every device draws its own mismatch.} -320 -420 0 0 0.25 0.25 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=INN}
C {ipin.sym} -280 -200 0 0 {name=p3 lab=CLK}
C {opin.sym} -280 -170 0 0 {name=p4 lab=FLAG}
C {iopin.sym} -280 -140 0 1 {name=p5 lab=VDD}
C {iopin.sym} -280 -110 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Mtail l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
T {tail, 4/0.13: decision before IG falls at ss} -20 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 0 {name=Min_p l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -90 0 1 {name=l5 lab=di_p}
C {lab_pin.sym} 400 -60 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 -60 0 1 {name=l8 lab=VSS}
T {input pair, 6 um2: offset sigma near 5 mV; L = 0.5 has a lower threshold than 0.13 and still conducts at 0.4 V, ss} 400 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=Min_n l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -90 0 1 {name=l9 lab=di_n}
C {lab_pin.sym} 820 -60 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 -60 0 1 {name=l12 lab=VSS}
T {input pair, 6 um2: offset sigma near 5 mV; L = 0.5 has a lower threshold than 0.13 and still conducts at 0.4 V, ss} 820 -15 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=Mcap_p l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 110 0 0 {name=l14 lab=di_p}
C {lab_pin.sym} 20 140 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l16 lab=VSS}
T {di capacitor, 2/1.0: lengthens the integration so the latch pairs weigh less; larger ones missed 5 ns at ss} -20 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 110 0 0 {name=Mcap_n l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 80 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 400 110 0 0 {name=l18 lab=di_n}
C {lab_pin.sym} 440 140 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 440 110 0 1 {name=l20 lab=VSS}
T {di capacitor, 2/1.0: lengthens the integration so the latch pairs weigh less; larger ones missed 5 ns at ss} 400 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 110 0 0 {name=Mlatch_np l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 80 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 820 110 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 860 140 0 1 {name=l23 lab=di_p}
C {lab_pin.sym} 860 110 0 1 {name=l24 lab=VSS}
T {nMOS latch pair, 3 um2 for matching} 820 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=Mlatch_nn l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=di_n}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=VSS}
T {nMOS latch pair, 3 um2 for matching} -20 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 280 0 0 {name=Mlatch_pp l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 400 280 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 440 310 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 440 280 0 1 {name=l32 lab=VDD}
T {pMOS latch pair, 8/0.3 for fast regeneration at ss} 400 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 280 0 0 {name=Mlatch_pn l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 280 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 860 310 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 860 280 0 1 {name=l36 lab=VDD}
T {pMOS latch pair, 8/0.3 for fast regeneration at ss} 820 325 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=Mpre_outn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 20 480 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 20 450 0 1 {name=l40 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} -20 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 450 0 0 {name=Mpre_outp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 420 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 400 450 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 440 480 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 440 450 0 1 {name=l44 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} 400 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 450 0 0 {name=Mpre_dip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 420 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 820 450 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 860 480 0 1 {name=l47 lab=di_p}
C {lab_pin.sym} 860 450 0 1 {name=l48 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} 820 495 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=Mpre_din l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 620 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 20 650 0 1 {name=l51 lab=di_n}
C {lab_pin.sym} 20 620 0 1 {name=l52 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} -20 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 620 0 0 {name=Mbuf_nn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 590 0 1 {name=l53 lab=set}
C {lab_pin.sym} 400 620 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 440 650 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 440 620 0 1 {name=l56 lab=VSS}
T {buffer, mid-supply trip point} 400 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 620 0 0 {name=Mbuf_np l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 820 620 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 860 650 0 1 {name=l59 lab=set}
C {lab_pin.sym} 860 620 0 1 {name=l60 lab=VDD}
T {buffer, mid-supply trip point} 820 665 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=Mbuf_pn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 760 0 1 {name=l61 lab=reset}
C {lab_pin.sym} -20 790 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 20 820 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 790 0 1 {name=l64 lab=VSS}
T {buffer, mid-supply trip point} -20 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 790 0 0 {name=Mbuf_pp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 760 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 400 790 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 440 820 0 1 {name=l67 lab=reset}
C {lab_pin.sym} 440 790 0 1 {name=l68 lab=VDD}
T {buffer, mid-supply trip point} 400 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 790 0 0 {name=Mset_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 760 0 1 {name=l69 lab=qb}
C {lab_pin.sym} 820 790 0 0 {name=l70 lab=set}
C {lab_pin.sym} 860 820 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 860 790 0 1 {name=l72 lab=VSS}
T {NOR SR latch, minimum size on full-swing inputs} 820 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mset_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=qb}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=q}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {NOR SR latch, minimum size on full-swing inputs} -20 1005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 960 0 0 {name=Mset_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 400 960 0 0 {name=l78 lab=set}
C {lab_pin.sym} 440 990 0 1 {name=l79 lab=set_mid}
C {lab_pin.sym} 440 960 0 1 {name=l80 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} 400 1005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=Mset_fbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l81 lab=set_mid}
C {lab_pin.sym} 820 960 0 0 {name=l82 lab=q}
C {lab_pin.sym} 860 990 0 1 {name=l83 lab=qb}
C {lab_pin.sym} 860 960 0 1 {name=l84 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} 820 1005 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1130 0 0 {name=Mreset_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1100 0 1 {name=l85 lab=q}
C {lab_pin.sym} -20 1130 0 0 {name=l86 lab=reset}
C {lab_pin.sym} 20 1160 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=l88 lab=VSS}
T {NOR SR latch, minimum size on full-swing inputs} -20 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1130 0 0 {name=Mreset_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1100 0 1 {name=l89 lab=q}
C {lab_pin.sym} 400 1130 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 440 1160 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 440 1130 0 1 {name=l92 lab=VSS}
T {NOR SR latch, minimum size on full-swing inputs} 400 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1130 0 0 {name=Mreset_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1100 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 820 1130 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 860 1160 0 1 {name=l95 lab=reset_mid}
C {lab_pin.sym} 860 1130 0 1 {name=l96 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} 820 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mreset_fbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l97 lab=reset_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 1330 0 1 {name=l99 lab=q}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} -20 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=Mout_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l101 lab=FLAG}
C {lab_pin.sym} 400 1300 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 440 1330 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 440 1300 0 1 {name=l104 lab=VSS}
T {output inverter for FLAG and its 5 fF load} 400 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=Mout_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 1300 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 860 1330 0 1 {name=l107 lab=FLAG}
C {lab_pin.sym} 860 1300 0 1 {name=l108 lab=VDD}
T {output inverter for FLAG and its 5 fF load} 820 1345 0 0 0.15 0.15 {}
