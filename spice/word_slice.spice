* ------------------------------------------------------------------------------
* word_slice.spice  one word: ML, RL, their stacks and the latch
* ------------------------------------------------------------------------------

.subckt word_slice WL WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG VDD VSS

* ------------------------------------------------------------------------------
* Match line
* ------------------------------------------------------------------------------
xbit0     WL WD0 WDB0 SLI0 SLBI0 ML VSS tcam_bit m=1
xbit1     WL WD1 WDB1 SLI1 SLBI1 ML VSS tcam_bit m=1
xbit2     WL WD2 WDB2 SLI2 SLBI2 ML VSS tcam_bit m=1
xbit3     WL WD3 WDB3 SLI3 SLBI3 ML VSS tcam_bit m=1
xbit4     WL WD4 WDB4 SLI4 SLBI4 ML VSS tcam_bit m=1
xbit5     WL WD5 WDB5 SLI5 SLBI5 ML VSS tcam_bit m=1
xbit6     WL WD6 WDB6 SLI6 SLBI6 ML VSS tcam_bit m=1
xbit7     WL WD7 WDB7 SLI7 SLBI7 ML VSS tcam_bit m=1
xbit8     WL WD8 WDB8 SLI8 SLBI8 ML VSS tcam_bit m=1
xbit9     WL WD9 WDB9 SLI9 SLBI9 ML VSS tcam_bit m=1
xbit10    WL WD10 WDB10 SLI10 SLBI10 ML VSS tcam_bit m=1
xbit11    WL WD11 WDB11 SLI11 SLBI11 ML VSS tcam_bit m=1
xbit12    WL WD12 WDB12 SLI12 SLBI12 ML VSS tcam_bit m=1
xbit13    WL WD13 WDB13 SLI13 SLBI13 ML VSS tcam_bit m=1
xbit14    WL WD14 WDB14 SLI14 SLBI14 ML VSS tcam_bit m=1
xbit15    WL WD15 WDB15 SLI15 SLBI15 ML VSS tcam_bit m=1

* RF stacks held off by replicas written to zero: their floating channels
* balance the RL mirrors' at D = D_HR. The trim stack is held off by its gates
* instead, so the ML carries no floating core channel and never sees the code.
xref_ml1  WL VSS RFI1 ML VSS ref_stack m=1
xref_ml2  WL VSS RFI2 ML VSS ref_stack m=1
xref_ml3  WL VSS RFI3 ML VSS ref_stack m=1
xtrim_ml  WL VSS VSS VSS VSS ML VSS VSS trim_stack m=1

* test stacks: the ML's own, written to one and switched by TMM, and a copy
* of the RL's held off by a replica written to zero, so that either test pin
* puts the same floating channels on both lines
xtest_ml  WL VDD TMMI ML VSS test_stack_ml m=1
xhold_ml  WL VSS TMRI ML VSS test_stack_rl m=1

* ------------------------------------------------------------------------------
* Reference line
* ------------------------------------------------------------------------------
xmirror0  SLI0 SLBI0 RL VSS mirror_bit m=1
xmirror1  SLI1 SLBI1 RL VSS mirror_bit m=1
xmirror2  SLI2 SLBI2 RL VSS mirror_bit m=1
xmirror3  SLI3 SLBI3 RL VSS mirror_bit m=1
xmirror4  SLI4 SLBI4 RL VSS mirror_bit m=1
xmirror5  SLI5 SLBI5 RL VSS mirror_bit m=1
xmirror6  SLI6 SLBI6 RL VSS mirror_bit m=1
xmirror7  SLI7 SLBI7 RL VSS mirror_bit m=1
xmirror8  SLI8 SLBI8 RL VSS mirror_bit m=1
xmirror9  SLI9 SLBI9 RL VSS mirror_bit m=1
xmirror10 SLI10 SLBI10 RL VSS mirror_bit m=1
xmirror11 SLI11 SLBI11 RL VSS mirror_bit m=1
xmirror12 SLI12 SLBI12 RL VSS mirror_bit m=1
xmirror13 SLI13 SLBI13 RL VSS mirror_bit m=1
xmirror14 SLI14 SLBI14 RL VSS mirror_bit m=1
xmirror15 SLI15 SLBI15 RL VSS mirror_bit m=1

* replicas written to one by the word's own WL
xref_rl1  WL VDD RFI1 RL VSS ref_stack m=1
xref_rl2  WL VDD RFI2 RL VSS ref_stack m=1
xref_rl3  WL VDD RFI3 RL VSS ref_stack m=1
xtrim_rl  WL VDD TRI0 TRI1 TRI2 RL VDD VSS trim_stack m=1
xtest_rl  WL VDD TMRI RL VSS test_stack_rl m=1
xhold_rl  WL VSS TMMI RL VSS test_stack_ml m=1

* ------------------------------------------------------------------------------
* Pull-ups, resets and latch
* ------------------------------------------------------------------------------
* Poly pull-up behind a pMOS switch: a linear pull-up against saturated stacks
* gives nearly equal steps, V(D) = VDD - D * Iunit * R. 28 squares of rppd
* (7.3 kohm) put the first step near 105 mV at ss and V(4) near 0.67 V, with a
* line time constant of about 0.6 ns. 28 um2 keeps the ML - RL level mismatch
* under 1 mV at D_HR = 3.
XRpull_ml  pull_ml ML VSS rppd w=1.0e-6 l=28e-6 m=1 b=0
XRpull_rl  pull_rl RL VSS rppd w=1.0e-6 l=28e-6 m=1 b=0

* switch: 2/0.13 drops about 40 mV at five units at ss, so its mismatch stays
* a small share of the level
XMpull_ml  pull_ml IGB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XMpull_rl  pull_rl IGB VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1

* reset: 100 fF to ground well inside the 1.5 ns reset pulse
XMreset_ml ML RSI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMreset_rl RL RSI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

xlatch ML RL CPI IGB FLAG VDD VSS strongarm_latch m=1

.ends word_slice
