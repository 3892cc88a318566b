* latch.sp  strongarm_latch offset at three input common modes
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------------------
* Compare clock and preamplifier enable
* ------------------------------------------------------------------------------
* Slice timing in every 10 ns cycle: ENB (the slice's IGB) low from 2.0 to
* 5.6 ns, CLK high from 5.0 to 9.5 ns. The capacitors stand for the CPI and
* IGB nets of the macro. Without them a bare 50 ohm source drove a few gates,
* and a near-balanced sample stopped with "timestep too small" at clk.
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 4.4n 10n)
Rclk clk_src clk 50
Cclk clk vss 300f
Venb enb_src 0 PULSE({vdd} 0 2n 100p 100p 3.5n 10n)
Renb enb_src enb 50
Cenb enb vss 200f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP - INN ramps from -30 mV to +30 mV over the 30 cycles, 2 mV a cycle,
* symmetrically about each latch's common mode. Each input comes through a
* line-like source (28 squares of rppd, 7.3 kohm, and 100 fF), so the
* preamplifier's kickback lands on the impedance of a real line.
*
* The common modes follow the corner's supply. make latch-sweep finds the
* largest sigma at one end of the line range, the top at ff and the bottom at
* ss and fs, so the bench holds both ends. cm_worst is the D_HR 0 decision,
* ML(0) against its RL, which the line levels put 27 to 52 mV below VDD over
* the corners. cm_low is V(4), 0.55 VDD at tt and 40 to 70 mV above that at
* the other corners, so the bench reads it a little low. The third latch sits
* at VDD, the level of an unloaded ML, which no decision reaches.
.param span     = 0.060
.param stop     = 300n
.param cm_worst = {vdd-0.040}
.param cm_low   = {0.55*vdd}

Vinp_worst  inp_worst_src   0 PWL(0 {cm_worst-span/4} {stop} {cm_worst+span/4})
Vinn_worst  inn_worst_src   0 PWL(0 {cm_worst+span/4} {stop} {cm_worst-span/4})
Vinp_low    inp_low_src     0 PWL(0 {cm_low-span/4} {stop} {cm_low+span/4})
Vinn_low    inn_low_src     0 PWL(0 {cm_low+span/4} {stop} {cm_low-span/4})
Vinp_high   inp_high_src    0 PWL(0 {vdd-span/4} {stop} {vdd+span/4})
Vinn_high   inn_high_src    0 PWL(0 {vdd+span/4} {stop} {vdd-span/4})

XRinp_worst  inp_worst_src   inp_worst  vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_worst  inn_worst_src   inn_worst  vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinp_low    inp_low_src     inp_low    vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_low    inn_low_src     inn_low    vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinp_high   inp_high_src    inp_high   vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_high   inn_high_src    inn_high   vss rppd w=1.0e-6 l=28e-6 m=1 b=0
Cinp_worst  inp_worst  vss 100f
Cinn_worst  inn_worst  vss 100f
Cinp_low    inp_low    vss 100f
Cinn_low    inn_low    vss 100f
Cinp_high   inp_high   vss 100f
Cinn_high   inn_high   vss 100f

* ------------------------------------------------------------------------------
* Latches, each with its own mismatch draw
* ------------------------------------------------------------------------------
xworst inp_worst  inn_worst  clk enb flag_worst vdd vss strongarm_latch m=1
xlow   inp_low    inn_low    clk enb flag_low   vdd vss strongarm_latch m=1
xhigh  inp_high   inn_high   clk enb flag_high  vdd vss strongarm_latch m=1
Cflag_worst flag_worst vss 40f
Cflag_low   flag_low   vss 40f
Cflag_high  flag_high  vss 40f

.ic v(xworst.q)=0 v(xworst.qb)=1.0 v(xlow.q)=0 v(xlow.qb)=1.0 v(xhigh.q)=0 v(xhigh.qb)=1.0

* reltol is tighter than the project's 1e-3, at which near-balanced samples
* stopped with "timestep too small"
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-4
save v(clk) v(inp_worst) v(inn_worst) v(flag_worst) v(xworst.outn) v(xworst.outp) v(xworst.set) v(xworst.reset)
+ v(inp_low) v(inn_low) v(flag_low) v(xlow.outn) v(xlow.outp) v(xlow.set) v(xlow.reset)
+ v(inp_high) v(inn_high) v(flag_high) v(xhigh.outn) v(xhigh.outp) v(xhigh.set) v(xhigh.reset)
tran 100p 300n
rusage traniter tranpoints trantime
wrdata latch.dat v(clk) v(inp_worst) v(inn_worst) v(flag_worst) v(xworst.outn) v(xworst.outp) v(xworst.set)
+ v(xworst.reset) v(inp_low) v(inn_low) v(flag_low) v(xlow.outn) v(xlow.outp) v(xlow.set) v(xlow.reset)
+ v(inp_high) v(inn_high) v(flag_high) v(xhigh.outn) v(xhigh.outp) v(xhigh.set) v(xhigh.reset)
.endc
.end
