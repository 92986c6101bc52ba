* kit inverter pairs from the search logic to the analog blocks

.subckt sar_drivers vdd vss d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_chop d_done
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n
+ int_rst int_rst_n strobe strobe_n chop chop_n done

* trim code, 0.25 pF a line along seven cells
xc4a code4_n d_code4 vdd vss sg13g2_inv_4
xc4b code4 code4_n vdd vss sg13g2_inv_4
xc3a code3_n d_code3 vdd vss sg13g2_inv_4
xc3b code3 code3_n vdd vss sg13g2_inv_4
xc2a code2_n d_code2 vdd vss sg13g2_inv_4
xc2b code2 code2_n vdd vss sg13g2_inv_4
xc1a code1_n d_code1 vdd vss sg13g2_inv_4
xc1b code1 code1_n vdd vss sg13g2_inv_4
xc0a code0_n d_code0 vdd vss sg13g2_inv_4
xc0b code0 code0_n vdd vss sg13g2_inv_4

* replica reset and chopper, 0.1 and 0.35 pF a line
* both pairs match the strobe pair, so the window and its halves keep their clock lengths
xra int_rst_n d_int_rst vdd vss sg13g2_inv_2
xrb int_rst int_rst_n vdd vss sg13g2_inv_2
xka chop_n d_chop vdd vss sg13g2_inv_4
xkb chop chop_n vdd vss sg13g2_inv_4

* comparator strobe, 0.05 pF
xsa strobe_n d_strobe vdd vss sg13g2_inv_2
xsb strobe strobe_n vdd vss sg13g2_inv_2

* done leaves the block, 0.5 pF
xda done_n d_done vdd vss sg13g2_inv_2
xdb done done_n vdd vss sg13g2_inv_8
.ends sar_drivers

* mode pins to the analog blocks
.subckt mode_drivers vdd vss pd bw sleep sleep_n wide wide_n
xpa sleep_n pd vdd vss sg13g2_inv_1
xpb sleep sleep_n vdd vss sg13g2_inv_2
* wide_n gates the six capacitor switches of the filter, about 1.5 pF; wide reaches only its wire
xwa wide_n bw vdd vss sg13g2_inv_4
xwb wide wide_n vdd vss sg13g2_inv_1
.ends mode_drivers
