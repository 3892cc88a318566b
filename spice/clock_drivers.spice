* ------------------------------------------------------------------------------
* clock_drivers.spice  interrogate, reset and compare clock chains
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt clock_inverter A Y VDD VSS wn=0.3u wp=0.6u
XMn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends clock_inverter

* ------------------------------------------------------------------------------
* Chains
* ------------------------------------------------------------------------------
.subckt clock_drivers IG RS CP IGB RSI CPI VDD VSS

* IGB: three stages, inverting, into 32 pull-up gates of 16 slices (an AC
* probe gave 9 fF a slice, so near 0.2 pF with wire); a late IGB edge leaves
* the lines lower at compare
xig1 IG  ig1 VDD VSS clock_inverter wn=0.6u wp=1.2u
xig2 ig1 ig2 VDD VSS clock_inverter wn=2.0u wp=4.0u
xig3 ig2 IGB VDD VSS clock_inverter wn=6.0u wp=12.0u

* RSI: two stages into 32 small reset gates
xrs1 RS  rs1 VDD VSS clock_inverter wn=0.3u wp=0.6u
xrs2 rs1 RSI VDD VSS clock_inverter wn=1.0u wp=2.0u

* CPI: two stages into 16 latch tails and precharge gates (15 fF a slice
* by AC probe, near 0.3 pF with wire); the latch must decide before IG falls
* 1 ns after CP
xcp1 CP  cp1 VDD VSS clock_inverter wn=1.5u wp=3.0u
xcp2 cp1 CPI VDD VSS clock_inverter wn=6.0u wp=12.0u

.ends clock_drivers
