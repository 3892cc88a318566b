* ------------------------------------------------------------------------------
* nanta_array.spice  16 x 16 macro: slices, line and clock drivers
* ------------------------------------------------------------------------------

.include word_slice.spice
.include line_drivers.spice
.include clock_drivers.spice
.include macro_decap.spice

* VDD and VSS come first: ngspice renames a port that shares its name with a
* parameter (here the corner's vdd) once a subcircuit has about 100 ports.

.subckt nanta_array VDD VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ RF1 RF2 RF3 T0 T1 T2 TMR TMM IG RS CP
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8 FLAG9 FLAG10 FLAG11 FLAG12 FLAG13 FLAG14 FLAG15

xlines VDD VSS SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ RF1 RF2 RF3 T0 T1 T2 TMR TMM
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15
+ WDB0 WDB1 WDB2 WDB3 WDB4 WDB5 WDB6 WDB7 WDB8 WDB9 WDB10 WDB11 WDB12 WDB13 WDB14 WDB15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI
+ WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15 line_drivers

xclocks IG RS CP IGB RSI CPI VDD VSS clock_drivers

xdecap VDD VSS macro_decap

* ------------------------------------------------------------------------------
* Words
* ------------------------------------------------------------------------------
xword0  WL0 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG0 VDD VSS word_slice
xword1  WL1 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG1 VDD VSS word_slice
xword2  WL2 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG2 VDD VSS word_slice
xword3  WL3 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG3 VDD VSS word_slice
xword4  WL4 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG4 VDD VSS word_slice
xword5  WL5 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG5 VDD VSS word_slice
xword6  WL6 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG6 VDD VSS word_slice
xword7  WL7 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG7 VDD VSS word_slice
xword8  WL8 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG8 VDD VSS word_slice
xword9  WL9 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG9 VDD VSS word_slice
xword10 WL10 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG10 VDD VSS word_slice
xword11 WL11 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG11 VDD VSS word_slice
xword12 WL12 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG12 VDD VSS word_slice
xword13 WL13 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG13 VDD VSS word_slice
xword14 WL14 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG14 VDD VSS word_slice
xword15 WL15 WDI0 WDI1 WDI2 WDI3 WDI4 WDI5 WDI6 WDI7 WDI8 WDI9 WDI10 WDI11 WDI12 WDI13 WDI14 WDI15
+ WDBI0 WDBI1 WDBI2 WDBI3 WDBI4 WDBI5 WDBI6 WDBI7 WDBI8 WDBI9 WDBI10 WDBI11 WDBI12 WDBI13 WDBI14 WDBI15
+ SLI0 SLI1 SLI2 SLI3 SLI4 SLI5 SLI6 SLI7 SLI8 SLI9 SLI10 SLI11 SLI12 SLI13 SLI14 SLI15
+ SLBI0 SLBI1 SLBI2 SLBI3 SLBI4 SLBI5 SLBI6 SLBI7 SLBI8 SLBI9 SLBI10 SLBI11 SLBI12 SLBI13 SLBI14 SLBI15
+ RFI1 RFI2 RFI3 TRI0 TRI1 TRI2 TMRI TMMI IGB RSI CPI FLAG15 VDD VSS word_slice

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Estimates, not extracted: each shared line runs about 240 um of Metal3
* across the 16 slices, at 0.17 fF/um.
Cwire_sli0  SLI0 VSS 40f
Cwire_slbi0  SLBI0 VSS 40f
Cwire_sli1  SLI1 VSS 40f
Cwire_slbi1  SLBI1 VSS 40f
Cwire_sli2  SLI2 VSS 40f
Cwire_slbi2  SLBI2 VSS 40f
Cwire_sli3  SLI3 VSS 40f
Cwire_slbi3  SLBI3 VSS 40f
Cwire_sli4  SLI4 VSS 40f
Cwire_slbi4  SLBI4 VSS 40f
Cwire_sli5  SLI5 VSS 40f
Cwire_slbi5  SLBI5 VSS 40f
Cwire_sli6  SLI6 VSS 40f
Cwire_slbi6  SLBI6 VSS 40f
Cwire_sli7  SLI7 VSS 40f
Cwire_slbi7  SLBI7 VSS 40f
Cwire_sli8  SLI8 VSS 40f
Cwire_slbi8  SLBI8 VSS 40f
Cwire_sli9  SLI9 VSS 40f
Cwire_slbi9  SLBI9 VSS 40f
Cwire_sli10 SLI10 VSS 40f
Cwire_slbi10 SLBI10 VSS 40f
Cwire_sli11 SLI11 VSS 40f
Cwire_slbi11 SLBI11 VSS 40f
Cwire_sli12 SLI12 VSS 40f
Cwire_slbi12 SLBI12 VSS 40f
Cwire_sli13 SLI13 VSS 40f
Cwire_slbi13 SLBI13 VSS 40f
Cwire_sli14 SLI14 VSS 40f
Cwire_slbi14 SLBI14 VSS 40f
Cwire_sli15 SLI15 VSS 40f
Cwire_slbi15 SLBI15 VSS 40f
Cwire_wdi0   WDI0 VSS 40f
Cwire_wdbi0  WDBI0 VSS 40f
Cwire_wdi1   WDI1 VSS 40f
Cwire_wdbi1  WDBI1 VSS 40f
Cwire_wdi2   WDI2 VSS 40f
Cwire_wdbi2  WDBI2 VSS 40f
Cwire_wdi3   WDI3 VSS 40f
Cwire_wdbi3  WDBI3 VSS 40f
Cwire_wdi4   WDI4 VSS 40f
Cwire_wdbi4  WDBI4 VSS 40f
Cwire_wdi5   WDI5 VSS 40f
Cwire_wdbi5  WDBI5 VSS 40f
Cwire_wdi6   WDI6 VSS 40f
Cwire_wdbi6  WDBI6 VSS 40f
Cwire_wdi7   WDI7 VSS 40f
Cwire_wdbi7  WDBI7 VSS 40f
Cwire_wdi8   WDI8 VSS 40f
Cwire_wdbi8  WDBI8 VSS 40f
Cwire_wdi9   WDI9 VSS 40f
Cwire_wdbi9  WDBI9 VSS 40f
Cwire_wdi10  WDI10 VSS 40f
Cwire_wdbi10 WDBI10 VSS 40f
Cwire_wdi11  WDI11 VSS 40f
Cwire_wdbi11 WDBI11 VSS 40f
Cwire_wdi12  WDI12 VSS 40f
Cwire_wdbi12 WDBI12 VSS 40f
Cwire_wdi13  WDI13 VSS 40f
Cwire_wdbi13 WDBI13 VSS 40f
Cwire_wdi14  WDI14 VSS 40f
Cwire_wdbi14 WDBI14 VSS 40f
Cwire_wdi15  WDI15 VSS 40f
Cwire_wdbi15 WDBI15 VSS 40f
Cwire_rfi1 RFI1 VSS 40f
Cwire_rfi2 RFI2 VSS 40f
Cwire_rfi3 RFI3 VSS 40f
Cwire_tri0 TRI0 VSS 40f
Cwire_tri1 TRI1 VSS 40f
Cwire_tri2 TRI2 VSS 40f
Cwire_tmri TMRI VSS 40f
Cwire_tmmi TMMI VSS 40f
Cwire_igb  IGB  VSS 40f
Cwire_rsi  RSI  VSS 40f
Cwire_cpi  CPI  VSS 40f

.ends nanta_array
