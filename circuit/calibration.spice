* power-up calibration: replica integrator, comparator, search logic and its drivers

.subckt calibration vdd vss refp refn thp thn vcm vcmr ibr ibt clk rst_n sleep sleep_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n done

xreplica vdd vss refp refn intp intn thp thn vcm vcmr ibr ibt int_rst int_rst_n chop chop_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n replica

xcmp vdd vss strobe intp intn thp thn cmp cmp_n sleep_n strongarm

* logic inputs
* clk goes straight to the logic's input bridge: a kit inverter pair there cost the whole
* circuit about 80 time points a clock edge, and the bridge stands for the logic's own input cell
xrsta rst_n_n rst_n vdd vss sg13g2_inv_1
xrstb rst_n_l rst_n_n vdd vss sg13g2_inv_1
xcmpa cmp_l cmp_n vdd vss sg13g2_inv_1

* sleep is pd after the kit inverter pair of mode_drivers, so it enters the bridge as it is
* search logic, cosimulated
aadc [clk rst_n_l sleep cmp_l] [d_clk d_rst_n d_pd d_cmp] sar_a2d
asar [d_pd d_cmp d_rst_n d_clk] [d_chop d_done d_strobe d_int_rst d_code4 d_code3 d_code2 d_code1 d_code0] sar_logic
adac [d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_chop d_done]
+ [a_code4 a_code3 a_code2 a_code1 a_code0 a_int_rst a_strobe a_chop a_done] sar_d2a
.model sar_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model sar_logic d_cosim simulation="$ROOT/build/sar/sar_cosim.so" delay=100p
.model sar_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* the bridges stand for the logic's own input and output cells; every edge reaches the analog
* blocks through the kit inverter pairs of the drivers

xdrv vdd vss a_code4 a_code3 a_code2 a_code1 a_code0 a_int_rst a_strobe a_chop a_done
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n
+ int_rst int_rst_n strobe strobe_n chop chop_n done sar_drivers

* strobe wire to the comparator, 120 um at 0.16 fF/um
cwst strobe vss 20f
.ends calibration
