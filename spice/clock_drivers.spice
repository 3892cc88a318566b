* ------------------------------------------------------------------------------
* clock_drivers.spice  interrogate, reset and compare clock chains
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
* Drawn in ng fingers of at most 2/4 um: the kit's models carry the gate
* resistance of one finger, and a single 12 um pMOS finger gave CPI a 0.40 ns
* edge at ss under the supply step (0.15 ns as fingers)
.subckt clock_inverter A Y VDD VSS wn=0.3u wp=0.6u ng=1
XMn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} m=1
XMp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} m=1
.ends clock_inverter

* ------------------------------------------------------------------------------
* Chains
* ------------------------------------------------------------------------------
.subckt clock_drivers IG RS CP IGB RSI CPI VDD VSS

* IGB: three stages, inverting, into 32 pull-up gates of 16 slices (an AC
* probe gave 9 fF a slice, so near 0.2 pF with wire); a late IGB edge leaves
* the lines lower at compare
xig1 IG  ig1 VDD VSS clock_inverter wn=0.6u wp=1.2u
xig2 ig1 ig2 VDD VSS clock_inverter wn=2.0u wp=4.0u ng=1
xig3 ig2 IGB VDD VSS clock_inverter wn=6.0u wp=12.0u ng=3

* RSI: two stages into 32 small reset gates
xrs1 RS  rs1 VDD VSS clock_inverter wn=0.3u wp=0.6u
xrs2 rs1 RSI VDD VSS clock_inverter wn=1.0u wp=2.0u

* CPI: two stages into 16 latch tails and precharge gates (about 0.4 pF
* with wire); the decision budget of 0.6 ns counts from CPI's mid-point, so
* the edge is part of it: 0.15 ns at ss and 0.93 V with these stages
xcp1 CP  cp1 VDD VSS clock_inverter wn=4.0u wp=8.0u ng=2
xcp2 cp1 CPI VDD VSS clock_inverter wn=16.0u wp=32.0u ng=8

.ends clock_drivers
