* latch.sp  strongarm_latch offset at three input common modes
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------------------
* Compare clock and preamplifier enable
* ------------------------------------------------------------------------------
* Slice timing in every 10 ns cycle: ENB (the slice's IGB) low from 2.0 to
* 5.6 ns, CLK high from 5.0 to 9.5 ns.
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 4.4n 10n)
Rclk clk_src clk 50
Venb enb_src 0 PULSE({vdd} 0 2n 100p 100p 3.5n 10n)
Renb enb_src enb 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP - INN ramps from -30 mV to +30 mV over the 30 cycles, 2 mV a cycle,
* symmetrically about each latch's common mode. Each input comes through a
* line-like source (28 squares of rppd, 7.3 kohm, and 100 fF), so the
* preamplifier's kickback lands on the impedance of a real line. The common
* modes are the one with the largest sigma in the latch sweep, V(4) at tt
* (0.66 V), and the top of the line range, 15 mV below VDD so that neither
* input passes the rail.
.param span   = 0.060
.param stop   = 300n
.param cm_mid = 1.19
.param cm_low = 0.66

Vinp_mid inp_mid_src 0 PWL(0 {cm_mid-span/4} {stop} {cm_mid+span/4})
Vinn_mid inn_mid_src 0 PWL(0 {cm_mid+span/4} {stop} {cm_mid-span/4})
Vinp_low inp_low_src 0 PWL(0 {cm_low-span/4} {stop} {cm_low+span/4})
Vinn_low inn_low_src 0 PWL(0 {cm_low+span/4} {stop} {cm_low-span/4})
Vinp_high inp_high_src 0 PWL(0 {vdd-0.015-span/4} {stop} {vdd-0.015+span/4})
Vinn_high inn_high_src 0 PWL(0 {vdd-0.015+span/4} {stop} {vdd-0.015-span/4})

XRinp_mid  inp_mid_src  inp_mid  vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_mid  inn_mid_src  inn_mid  vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinp_low  inp_low_src  inp_low  vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_low  inn_low_src  inn_low  vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinp_high inp_high_src inp_high vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_high inn_high_src inn_high vss rppd w=1.0e-6 l=28e-6 m=1 b=0
Cinp_mid  inp_mid  vss 100f
Cinn_mid  inn_mid  vss 100f
Cinp_low  inp_low  vss 100f
Cinn_low  inn_low  vss 100f
Cinp_high inp_high vss 100f
Cinn_high inn_high vss 100f

* ------------------------------------------------------------------------------
* Latches, each with its own mismatch draw
* ------------------------------------------------------------------------------
xmid  inp_mid  inn_mid  clk enb flag_mid  vdd vss strongarm_latch m=1
xlow  inp_low  inn_low  clk enb flag_low  vdd vss strongarm_latch m=1
xhigh inp_high inn_high clk enb flag_high vdd vss strongarm_latch m=1
Cflag_mid  flag_mid  vss 5f
Cflag_low  flag_low  vss 5f
Cflag_high flag_high vss 5f

.ic v(xmid.q)=0 v(xmid.qb)=1.0 v(xlow.q)=0 v(xlow.qb)=1.0 v(xhigh.q)=0 v(xhigh.qb)=1.0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(clk) v(inp_mid) v(inn_mid) v(flag_mid) v(xmid.outn) v(xmid.outp)
+ v(inp_low) v(inn_low) v(flag_low) v(xlow.outn) v(xlow.outp)
+ v(inp_high) v(inn_high) v(flag_high) v(xhigh.outn) v(xhigh.outp)
tran 100p 300n
rusage traniter tranpoints trantime
wrdata latch.dat v(clk) v(inp_mid) v(inn_mid) v(flag_mid) v(xmid.outn) v(xmid.outp)
+ v(inp_low) v(inn_low) v(flag_low) v(xlow.outn) v(xlow.outp)
+ v(inp_high) v(inn_high) v(flag_high) v(xhigh.outn) v(xhigh.outp)
.endc
.end
