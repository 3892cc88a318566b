* ------------------------------------------------------------------------------
* line_drivers.spice  search, data, reference and trim buffers, on macro supply
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------
* A search or RF output drives 32 stack gates of 0.15 um2 and about 40 fF of
* wire (near 0.15 pF), well inside the 1.3 ns between key change and IG. A trim
* output drives up to 0.8 pF of long trim-leg gates, but moves only with the
* code. A test output drives 64 gates of 0.16 um2 and its wire. A data output
* drives 16 write-device drains, the storage node of the word being written and
* its wire, well under a search output's load. One size serves every line.
.subckt line_buffer A Y VDD VSS
XMn1 mid A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMp1 mid A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn2 Y mid VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
XMp2 Y mid VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1
.ends line_buffer

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* VDD and VSS come first. Placed last among 146 ports, the VDD port was renamed
* by ngspice and the data lines were left undriven.
.subckt line_drivers VDD VSS SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ RF1 RF2 RF3 T0 T1 T2 TMR TMM
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI
+ WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15

* search lines
xsl0   SL0 SLI0 VDD VSS line_buffer
xsl1   SL1 SLI1 VDD VSS line_buffer
xsl2   SL2 SLI2 VDD VSS line_buffer
xsl3   SL3 SLI3 VDD VSS line_buffer
xsl4   SL4 SLI4 VDD VSS line_buffer
xsl5   SL5 SLI5 VDD VSS line_buffer
xsl6   SL6 SLI6 VDD VSS line_buffer
xsl7   SL7 SLI7 VDD VSS line_buffer
xsl8   SL8 SLI8 VDD VSS line_buffer
xsl9   SL9 SLI9 VDD VSS line_buffer
xsl10  SL10 SLI10 VDD VSS line_buffer
xsl11  SL11 SLI11 VDD VSS line_buffer
xsl12  SL12 SLI12 VDD VSS line_buffer
xsl13  SL13 SLI13 VDD VSS line_buffer
xsl14  SL14 SLI14 VDD VSS line_buffer
xsl15  SL15 SLI15 VDD VSS line_buffer

* search complements
xslb0  SLB0 SLBI0 VDD VSS line_buffer
xslb1  SLB1 SLBI1 VDD VSS line_buffer
xslb2  SLB2 SLBI2 VDD VSS line_buffer
xslb3  SLB3 SLBI3 VDD VSS line_buffer
xslb4  SLB4 SLBI4 VDD VSS line_buffer
xslb5  SLB5 SLBI5 VDD VSS line_buffer
xslb6  SLB6 SLBI6 VDD VSS line_buffer
xslb7  SLB7 SLBI7 VDD VSS line_buffer
xslb8  SLB8 SLBI8 VDD VSS line_buffer
xslb9  SLB9 SLBI9 VDD VSS line_buffer
xslb10 SLB10 SLBI10 VDD VSS line_buffer
xslb11 SLB11 SLBI11 VDD VSS line_buffer
xslb12 SLB12 SLBI12 VDD VSS line_buffer
xslb13 SLB13 SLBI13 VDD VSS line_buffer
xslb14 SLB14 SLBI14 VDD VSS line_buffer
xslb15 SLB15 SLBI15 VDD VSS line_buffer

* reference enables
xrf1  RF1 RFI1 VDD VSS line_buffer
xrf2  RF2 RFI2 VDD VSS line_buffer
xrf3  RF3 RFI3 VDD VSS line_buffer

* trim code
xtr0  T0 TRI0 VDD VSS line_buffer
xtr1  T1 TRI1 VDD VSS line_buffer
xtr2  T2 TRI2 VDD VSS line_buffer

* test pins
xtmr  TMR TMRI VDD VSS line_buffer
xtmm  TMM TMMI VDD VSS line_buffer

* data lines: the data cells then store the macro's own VDD, as the replicas do
xwd0   WD0 WDI0 VDD VSS line_buffer
xwd1   WD1 WDI1 VDD VSS line_buffer
xwd2   WD2 WDI2 VDD VSS line_buffer
xwd3   WD3 WDI3 VDD VSS line_buffer
xwd4   WD4 WDI4 VDD VSS line_buffer
xwd5   WD5 WDI5 VDD VSS line_buffer
xwd6   WD6 WDI6 VDD VSS line_buffer
xwd7   WD7 WDI7 VDD VSS line_buffer
xwd8   WD8 WDI8 VDD VSS line_buffer
xwd9   WD9 WDI9 VDD VSS line_buffer
xwd10  WD10 WDI10 VDD VSS line_buffer
xwd11  WD11 WDI11 VDD VSS line_buffer
xwd12  WD12 WDI12 VDD VSS line_buffer
xwd13  WD13 WDI13 VDD VSS line_buffer
xwd14  WD14 WDI14 VDD VSS line_buffer
xwd15  WD15 WDI15 VDD VSS line_buffer

* data complements
xwdb0  WDB0 WDBI0 VDD VSS line_buffer
xwdb1  WDB1 WDBI1 VDD VSS line_buffer
xwdb2  WDB2 WDBI2 VDD VSS line_buffer
xwdb3  WDB3 WDBI3 VDD VSS line_buffer
xwdb4  WDB4 WDBI4 VDD VSS line_buffer
xwdb5  WDB5 WDBI5 VDD VSS line_buffer
xwdb6  WDB6 WDBI6 VDD VSS line_buffer
xwdb7  WDB7 WDBI7 VDD VSS line_buffer
xwdb8  WDB8 WDBI8 VDD VSS line_buffer
xwdb9  WDB9 WDBI9 VDD VSS line_buffer
xwdb10 WDB10 WDBI10 VDD VSS line_buffer
xwdb11 WDB11 WDBI11 VDD VSS line_buffer
xwdb12 WDB12 WDBI12 VDD VSS line_buffer
xwdb13 WDB13 WDBI13 VDD VSS line_buffer
xwdb14 WDB14 WDBI14 VDD VSS line_buffer
xwdb15 WDB15 WDBI15 VDD VSS line_buffer

.ends line_drivers
