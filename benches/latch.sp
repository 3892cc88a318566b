* latch.sp  strongarm_latch offset and decision time
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

xlatch inp inn clk flag vdd vss strongarm_latch
Cflag flag vss 5f

* ------------------------------------------------------------------------------
* Compare clock
* ------------------------------------------------------------------------------
* rises at 5.0 ns and falls at 9.5 ns of every 10 ns cycle
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 4.4n 10n)
Rclk clk_src clk 50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INN is held at VDD less 70 mV, where the D_HR 0 reference sits. The slice
* bench at tt (schematic) put it at 1.14 V, between V(0) at 1.18 V and V(1) at
* 1.07 V. That is the smallest step of the line, and the input pair has its
* largest overdrive there, so the latch's own pairs weigh most in the offset.
*
* Each line is a pMOS pull-up against nMOS stacks. About 5 kohm with 100 fF is
* taken as its stand-in, an estimate and not a figure from a run, so the
* kickback lands on a line of about the right impedance.
*
* INP ramps from INN - 40 mV to INN + 40 mV over the 40 cycles, 2 mV a cycle,
* so the line lags the ramp by about 0.1 mV and each compare sees a known input.
Vinn inn_src 0 {vdd-0.07}
Rinn inn_src inn 5k
Cinn inn vss 100f

Vinp inp_src 0 PWL(0 {vdd-0.11} 400n {vdd-0.03})
Rinp inp_src inp 5k
Cinp inp vss 100f

.ic v(xlatch.q)=0 v(xlatch.qb)=1.0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(inp) v(inn) v(clk) v(flag) v(xlatch.outn) v(xlatch.outp)
tran 100p 400n
wrdata latch.dat v(inp) v(inn) v(clk) v(flag) v(xlatch.outn) v(xlatch.outp)
.endc
.end
