* ------------------------------------------------------------------------------
* macro_decap.spice  damped MOS decoupling between the macro rails
* ------------------------------------------------------------------------------

* 100 pF of inverted lv gate (12.7 fF/um2, 7,880 um2) in series with 3.0 ohm of
* rppd (3.2 ohm at wcs). Behind the 2 ohm and 2 nH of the two rails, gate
* capacitance alone rings with a 2 ns decay whatever its size. The resistor
* gives a damping factor near 0.56 and costs 3 mV per mA of the macro's own
* current steps. Chosen from supply bench runs at ss against 50 pF with 4.5 ohm,
* 100 pF with 1.5 ohm and 200 pF with 2 ohm. Gate leakage is 3.5 uA at tt and
* 33 uA at ff and 85 C.

.subckt macro_decap VDD VSS
XRdamp VDD top VSS rppd         w=67e-6 l=0.5e-6 m=1 b=0
XMcap  VSS top VSS VSS sg13_lv_nmos w=10u l=2u ng=1 m=394
.ends macro_decap
