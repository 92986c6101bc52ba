* sar_drivers: logic-to-analog drivers of the calibration logic sar.
* Each logic output (d_*, a dac_bridge output) goes through a pair of kit inverters:
* the first gives the complement (x_n), the second the true signal (x).
* The kit cells (sg13g2_inv_*, pins Y A VDD VSS) are included by the bench, not here.
*
* Loads sized for (estimates, each line including its wire):
*   code4..0, code4_n..0_n  trim transmission gates of seven transconductors   ~0.25 pF a line
*   int_rst, int_rst_n      replica integrator reset switches                   ~0.1 pF a line
*   strobe, strobe_n        StrongARM clock                                     ~0.05 pF a line
*   done                    leaves the block                                    0.5 pF
* Sizes: code inv_4 + inv_4, int_rst inv_2 + inv_2, strobe inv_2 + inv_2, done inv_2 + inv_8
* (at slow, ss 1.14 V -40 C, into the loads above: 10-90 % edges 0.16-0.51 ns, worst code rise,
*  see tests/test_sar.py::test_driver_edges_slow).

.subckt sar_drivers vdd vss d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_done
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n
+ int_rst int_rst_n strobe strobe_n done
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
xra int_rst_n d_int_rst vdd vss sg13g2_inv_2
xrb int_rst int_rst_n vdd vss sg13g2_inv_2
xsa strobe_n d_strobe vdd vss sg13g2_inv_2
xsb strobe strobe_n vdd vss sg13g2_inv_2
xda done_n d_done vdd vss sg13g2_inv_2
xdb done done_n vdd vss sg13g2_inv_8
.ends sar_drivers
