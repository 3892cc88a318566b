v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm_latch.sch  preamplifier, StrongARM and flag latch} -320 -700 0 0 0.4 0.4 {}
T {An open-loop nMOS preamplifier on ML and RL, enabled while ENB is low, drives a clocked nMOS-input StrongARM,
which is buffered into a NOR SR latch. INP above INN pulls outn low and sets FLAG.
FLAG is a NOR of qb and reset, so reset clears it directly and set reaches it through qb alone. The SR latch's slow
series pull-ups only have to finish before CLK falls.
The preamplifier keeps the StrongARM off the lines. Its kickback lands on the 16.5 kohm preamplifier outputs, and the
preamplifier gain of about 3.7 divides the StrongARM offset. The outputs sit 0.15 to 0.3 V below VDD at every line
level, so the StrongARM always works at the same common mode and decides fast at ss.
The pair width sets the Miller load on the lines: a 16/0.25 pair met the offset with more margin but left 3.1 mV of
ML - RL unsettled at compare (settle bench at ss), against 2.0 mV for 12/0.3.
At compare the StrongARM pair draws its channel charge from the preamplifier outputs. Without the output capacitors
they fell by 0.2 V and lost half their difference before the latch regenerated, most of all at ff, where the latch
is fastest.
ENB rises after the decision and the SR latch holds the flag while the preamplifier is off.
Separate instances throughout, so every device draws its own mismatch.} -320 -660 0 0 0.25 0.25 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=INN}
C {ipin.sym} -280 -200 0 0 {name=p3 lab=CLK}
C {ipin.sym} -280 -170 0 0 {name=p4 lab=ENB}
C {opin.sym} -280 -140 0 0 {name=p5 lab=FLAG}
C {iopin.sym} -280 -110 0 1 {name=p6 lab=VDD}
C {iopin.sym} -280 -80 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Men_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=en}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {enable inverter, minimum size: it drives one tail gate} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Men_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=en}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {enable inverter, minimum size: it drives one tail gate} 400 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mamp_tail l=0.87u w=0.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=amp_tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {tail, 0.22/0.87 with its gate at VDD: 30 uA at tt, 20 at ss, 36 at ff. A short switch tail collapses the output above 0.85 V} 820 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=Mamp_p l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l13 lab=amp_n}
C {lab_pin.sym} -20 170 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=amp_tail}
C {lab_pin.sym} 20 170 0 1 {name=l16 lab=VSS}
T {preamplifier pair, 3.6 um2 for offset, W/L 40 for a gain of 3.4 to 3.9 at tt; W sets the Miller load on the lines} -20 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 170 0 0 {name=Mamp_n l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 140 0 1 {name=l17 lab=amp_p}
C {lab_pin.sym} 400 170 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 440 200 0 1 {name=l19 lab=amp_tail}
C {lab_pin.sym} 440 170 0 1 {name=l20 lab=VSS}
T {preamplifier pair, 3.6 um2 for offset, W/L 40 for a gain of 3.4 to 3.9 at tt; W sets the Miller load on the lines} 400 215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 860 150 0 0 {name=Rload_n w=1e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 120 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 860 180 0 1 {name=l22 lab=amp_n}
T {load, 64 squares of rppd (16.5 kohm): 0.18 to 0.27 V of drop over the corners, with 0.5 ns on the output node} 820 215 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 320 0 0 {name=Rload_p w=1e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l24 lab=amp_p}
T {load, 64 squares of rppd (16.5 kohm): 0.18 to 0.27 V of drop over the corners, with 0.5 ns on the output node} -20 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=Mtail l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 400 340 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 440 370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 440 340 0 1 {name=l28 lab=VSS}
T {StrongARM tail, 4/0.13: full swing in 0.44 ns at ss with the rails 0.93 V apart (a supply step), where 2/0.13 took 0.58} 400 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 340 0 0 {name=Min_p l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 310 0 1 {name=l29 lab=di_p}
C {lab_pin.sym} 820 340 0 0 {name=l30 lab=amp_p}
C {lab_pin.sym} 860 370 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 860 340 0 1 {name=l32 lab=VSS}
T {StrongARM input, 4/0.15 (0.6 um2): short and wide for drive at 0.93 V; larger areas kick the preamplifier outputs harder and gain no offset} 820 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=Min_n l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l33 lab=di_n}
C {lab_pin.sym} -20 510 0 0 {name=l34 lab=amp_n}
C {lab_pin.sym} 20 540 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 510 0 1 {name=l36 lab=VSS}
T {StrongARM input, 4/0.15 (0.6 um2): short and wide for drive at 0.93 V; larger areas kick the preamplifier outputs harder and gain no offset} -20 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 510 0 0 {name=Mlatch_np l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 480 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 400 510 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 440 540 0 1 {name=l39 lab=di_p}
C {lab_pin.sym} 440 510 0 1 {name=l40 lab=VSS}
T {nMOS latch pair, 1 um2: a 2 um2 pair with a longer pMOS pair slowed the decision and lowered no offset} 400 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 510 0 0 {name=Mlatch_nn l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 480 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 820 510 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 860 540 0 1 {name=l43 lab=di_n}
C {lab_pin.sym} 860 510 0 1 {name=l44 lab=VSS}
T {nMOS latch pair, 1 um2: a 2 um2 pair with a longer pMOS pair slowed the decision and lowered no offset} 820 555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mlatch_pp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 20 710 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 20 680 0 1 {name=l48 lab=VDD}
T {pMOS latch pair, short: recovers the losing output fast} -20 725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 680 0 0 {name=Mlatch_pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 400 680 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 440 710 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 440 680 0 1 {name=l52 lab=VDD}
T {pMOS latch pair, short: recovers the losing output fast} 400 725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 680 0 0 {name=Mpre_outn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 820 680 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 860 710 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 860 680 0 1 {name=l56 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} 820 725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=Mpre_outp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 850 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 20 880 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 20 850 0 1 {name=l60 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} -20 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 850 0 0 {name=Mpre_dip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 820 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 400 850 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 440 880 0 1 {name=l63 lab=di_p}
C {lab_pin.sym} 440 850 0 1 {name=l64 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} 400 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 850 0 0 {name=Mpre_din l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 820 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 820 850 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 860 880 0 1 {name=l67 lab=di_n}
C {lab_pin.sym} 860 850 0 1 {name=l68 lab=VDD}
T {precharge, settles well within the 5.5 ns low phase} 820 895 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=Mbuf_nn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l69 lab=set}
C {lab_pin.sym} -20 1020 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 20 1050 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1020 0 1 {name=l72 lab=VSS}
T {buffer, 4/1.6 um: trips at 0.46 VDD at ss, and its pull-up is too slow for the losing output's short dip, so the loser's set or reset stays below 10 % of VDD} -20 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1020 0 0 {name=Mbuf_np l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 990 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 400 1020 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 440 1050 0 1 {name=l75 lab=set}
C {lab_pin.sym} 440 1020 0 1 {name=l76 lab=VDD}
T {buffer, 4/1.6 um: trips at 0.46 VDD at ss, and its pull-up is too slow for the losing output's short dip, so the loser's set or reset stays below 10 % of VDD} 400 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1020 0 0 {name=Mbuf_pn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 1 {name=l77 lab=reset}
C {lab_pin.sym} 820 1020 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 860 1050 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 860 1020 0 1 {name=l80 lab=VSS}
T {buffer, 4/1.6 um: trips at 0.46 VDD at ss, and its pull-up is too slow for the losing output's short dip, so the loser's set or reset stays below 10 % of VDD} 820 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1190 0 0 {name=Mbuf_pp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 1190 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 20 1220 0 1 {name=l83 lab=reset}
C {lab_pin.sym} 20 1190 0 1 {name=l84 lab=VDD}
T {buffer, 4/1.6 um: trips at 0.46 VDD at ss, and its pull-up is too slow for the losing output's short dip, so the loser's set or reset stays below 10 % of VDD} -20 1235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1190 0 0 {name=Mset_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1160 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 400 1190 0 0 {name=l86 lab=set}
C {lab_pin.sym} 440 1220 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 440 1190 0 1 {name=l88 lab=VSS}
T {NOR SR latch input, 1.5 um: pulls qb or q down fast against the FLAG stage's gates} 400 1235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1190 0 0 {name=Mset_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1160 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 820 1190 0 0 {name=l90 lab=q}
C {lab_pin.sym} 860 1220 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 860 1190 0 1 {name=l92 lab=VSS}
T {NOR SR latch, minimum size on full-swing inputs} 820 1235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1360 0 0 {name=Mset_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} -20 1360 0 0 {name=l94 lab=set}
C {lab_pin.sym} 20 1390 0 1 {name=l95 lab=set_mid}
C {lab_pin.sym} 20 1360 0 1 {name=l96 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} -20 1405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1360 0 0 {name=Mset_fbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l97 lab=set_mid}
C {lab_pin.sym} 400 1360 0 0 {name=l98 lab=q}
C {lab_pin.sym} 440 1390 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 440 1360 0 1 {name=l100 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} 400 1405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1360 0 0 {name=Mreset_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l101 lab=q}
C {lab_pin.sym} 820 1360 0 0 {name=l102 lab=reset}
C {lab_pin.sym} 860 1390 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 860 1360 0 1 {name=l104 lab=VSS}
T {NOR SR latch input, 1.5 um: pulls qb or q down fast against the FLAG stage's gates} 820 1405 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1530 0 0 {name=Mreset_fb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l105 lab=q}
C {lab_pin.sym} -20 1530 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 20 1560 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 1530 0 1 {name=l108 lab=VSS}
T {NOR SR latch, minimum size on full-swing inputs} -20 1575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1530 0 0 {name=Mreset_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1500 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 400 1530 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 440 1560 0 1 {name=l111 lab=reset_mid}
C {lab_pin.sym} 440 1530 0 1 {name=l112 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} 400 1575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1530 0 0 {name=Mreset_fbp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1500 0 1 {name=l113 lab=reset_mid}
C {lab_pin.sym} 820 1530 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 860 1560 0 1 {name=l115 lab=q}
C {lab_pin.sym} 860 1530 0 1 {name=l116 lab=VDD}
T {NOR SR latch, minimum size on full-swing inputs} 820 1575 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=Mout_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l117 lab=FLAG}
C {lab_pin.sym} -20 1700 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 20 1730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l120 lab=VSS}
T {FLAG NOR, 2 um pull-downs and 4 um pull-ups: 0.1 to 0.2 ns into the 40 fF of the route at ss} -20 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=Mout_r l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 1 {name=l121 lab=FLAG}
C {lab_pin.sym} 400 1700 0 0 {name=l122 lab=reset}
C {lab_pin.sym} 440 1730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 440 1700 0 1 {name=l124 lab=VSS}
T {FLAG NOR, 2 um pull-downs and 4 um pull-ups: 0.1 to 0.2 ns into the 40 fF of the route at ss} 400 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1700 0 0 {name=Mout_pr l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 820 1700 0 0 {name=l126 lab=reset}
C {lab_pin.sym} 860 1730 0 1 {name=l127 lab=flag_mid}
C {lab_pin.sym} 860 1700 0 1 {name=l128 lab=VDD}
T {FLAG NOR, 2 um pull-downs and 4 um pull-ups: 0.1 to 0.2 ns into the 40 fF of the route at ss} 820 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1870 0 0 {name=Mout_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1840 0 1 {name=l129 lab=flag_mid}
C {lab_pin.sym} -20 1870 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 20 1900 0 1 {name=l131 lab=FLAG}
C {lab_pin.sym} 20 1870 0 1 {name=l132 lab=VDD}
T {FLAG NOR, 2 um pull-downs and 4 um pull-ups: 0.1 to 0.2 ns into the 40 fF of the route at ss} -20 1915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1870 0 0 {name=Mcap_p l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1840 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 400 1870 0 0 {name=l134 lab=amp_p}
C {lab_pin.sym} 440 1900 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 440 1870 0 1 {name=l136 lab=VSS}
T {preamplifier output capacitor, 1/2 gate in inversion (about 20 fF): holds the difference against the StrongARM pair's kickback} 400 1915 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1870 0 0 {name=Mcap_n l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1840 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 820 1870 0 0 {name=l138 lab=amp_n}
C {lab_pin.sym} 860 1900 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 860 1870 0 1 {name=l140 lab=VSS}
T {preamplifier output capacitor, 1/2 gate in inversion (about 20 fF): holds the difference against the StrongARM pair's kickback} 820 1915 0 0 0.15 0.15 {}
