* MODILP top level: bias, filter and power-up calibration

.subckt modilp vdd vss inp inn outp outn vcm iref refp refn thp thn clk rst_n pd bw
+ code4 code3 code2 code1 code0 done

xmodes vdd vss pd bw sleep sleep_n wide wide_n mode_drivers

xbias vdd vss iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias

xfilter vdd vss inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n wide wide_n sleep sleep_n filter

xcal vdd vss refp refn thp thn vcm vcmr ib7 ib8 clk rst_n sleep sleep_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n done calibration

* wire loads of the long nets until a layout replaces them, 0.16 fF/um
* code lines, 600 um each along the seven cells
cwc4 code4 vss 100f
cwc4n code4_n vss 100f
cwc3 code3 vss 100f
cwc3n code3_n vss 100f
cwc2 code2 vss 100f
cwc2n code2_n vss 100f
cwc1 code1 vss 100f
cwc1n code1_n vss 100f
cwc0 code0 vss 100f
cwc0n code0_n vss 100f
cwvcm vcm vss 100f
cwvcmr vcmr vss 30f
.ends modilp
