* latch_sweep.sp  strongarm_latch offset at one input common mode
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------------------
* Compare clock and preamplifier enable
* ------------------------------------------------------------------------------
* Slice timing and clock loads, as in latch.sp
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 4.4n 10n)
Rclk clk_src clk 50
Cclk clk vss 300f
Venb enb_src 0 PULSE({vdd} 0 2n 100p 100p 3.5n 10n)
Renb enb_src enb 50
Cenb enb vss 200f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The common mode cm comes from the command line (make latch-sweep); the
* staircase and source impedance are those of latch.sp.
.param span = 0.060
.param stop = 300n

Vinp_sweep inp_sweep_src 0 PWL(0 {cm-span/4} {stop} {cm+span/4})
Vinn_sweep inn_sweep_src 0 PWL(0 {cm+span/4} {stop} {cm-span/4})
XRinp_sweep inp_sweep_src inp_sweep vss rppd w=1.0e-6 l=28e-6 m=1 b=0
XRinn_sweep inn_sweep_src inn_sweep vss rppd w=1.0e-6 l=28e-6 m=1 b=0
Cinp_sweep inp_sweep vss 100f
Cinn_sweep inn_sweep vss 100f

xsweep inp_sweep inn_sweep clk enb flag_sweep vdd vss strongarm_latch m=1
Cflag_sweep flag_sweep vss 40f

.ic v(xsweep.q)=0 v(xsweep.qb)=1.0

* reltol is tighter than the project's 1e-3, at which near-balanced samples
* stopped with "timestep too small"
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=1e-4
save v(clk) v(inp_sweep) v(inn_sweep) v(flag_sweep) v(xsweep.outn) v(xsweep.outp)
tran 100p 300n
rusage traniter tranpoints trantime
wrdata latch_sweep.dat v(clk) v(inp_sweep) v(inn_sweep) v(flag_sweep) v(xsweep.outn) v(xsweep.outp)
.endc
.end
