* third-order Butterworth gm-C low-pass: lossy integrator and a two-integrator biquad

.subckt filter vdd vss inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6
+ c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n wide wide_n sleep sleep_n

* node 1: C dv1/dt = Ga vin - Gb v1
xga vdd vss inp inn v1p v1n ib1 vcm cm_a c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell
xgb vdd vss v1p v1n v1n v1p ib2 vcm cm_b c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell

* node 2: C dv2/dt = Gc v1 - Gd v3
xgc vdd vss v1p v1n v2p v2n ib3 vcm cm_c c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell
xgd vdd vss outp outn v2n v2p ib4 vcm cm_d c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell

* node 3: C dv3/dt = Ge v2 - Gq v3
xge vdd vss v2p v2n outp outn ib5 vcm cm_e c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell
xgq vdd vss outp outn outn outp ib6 vcm cm_q c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell
* Gb, Gd and Gq have their outputs crossed, since the cell does not invert

* integrating capacitors, each in two halves with swapped plates, each half two devices under the kit's
* largest MIM device; each node holds 31.5 pF with the grounded capacitors below, two cell outputs, the
* cell inputs, its wires and, at node 3, the 0.5 pF a side of the output load
* in 2 MHz mode one device of each half is opened at its bottom plate. The kept devices hold 50.6% of the
* MIM, which centres 2 MHz over the corners and crossings, because the cells' excess phase is twice the
* share of a 2 MHz cut-off and lifts it. The MIM is 0.45% under four 71.5 um devices, which makes room for
* the switches' gate and junction capacitance in 1 MHz mode.
* switches 100/0.13, 29 to 43 Ohm over the corners and crossings, so the zero sits at 500 MHz or above; a
* wider one adds more gate capacitance than it takes off resistance. nmos alone, because a pmos is off at
* slow's vcm
xc1a v1p v1n cap_cmim w=71.75u l=71.75u
xc1b v1p o1b cap_cmim w=70.91u l=70.91u
xs1b o1b wide_n v1n vss sg13_lv_nmos w=100u l=0.13u ng=10
xc1c v1n v1p cap_cmim w=71.75u l=71.75u
xc1d v1n o1d cap_cmim w=70.91u l=70.91u
xs1d o1d wide_n v1p vss sg13_lv_nmos w=100u l=0.13u ng=10

xc2a v2p v2n cap_cmim w=71.75u l=71.75u
xc2b v2p o2b cap_cmim w=70.91u l=70.91u
xs2b o2b wide_n v2n vss sg13_lv_nmos w=100u l=0.13u ng=10
xc2c v2n v2p cap_cmim w=71.75u l=71.75u
xc2d v2n o2d cap_cmim w=70.91u l=70.91u
xs2d o2d wide_n v2p vss sg13_lv_nmos w=100u l=0.13u ng=10

xc3a outp outn cap_cmim w=71.75u l=71.75u
xc3b outp o3b cap_cmim w=70.91u l=70.91u
xs3b o3b wide_n outn vss sg13_lv_nmos w=100u l=0.13u ng=10
xc3c outn outp cap_cmim w=71.75u l=71.75u
xc3d outn o3d cap_cmim w=70.91u l=70.91u
xs3d o3d wide_n outp vss sg13_lv_nmos w=100u l=0.13u ng=10

* common-mode capacitors, 1 pF a side at v1 and v2 and 0.5 pF at out, where the load adds its own 0.5 pF
* the floating capacitors leave a node's common mode only a few hundred fF, which put the CMFB loops'
* crossover near 100 MHz; these set it near 8 MHz
xg1p v1p vss cap_cmim w=25.8u l=25.8u
xg1n v1n vss cap_cmim w=25.8u l=25.8u
xg2p v2p vss cap_cmim w=25.8u l=25.8u
xg2n v2n vss cap_cmim w=25.8u l=25.8u
xg3p outp vss cap_cmim w=18.26u l=18.26u
xg3n outn vss cap_cmim w=18.26u l=18.26u

* wiring between the cells, which is not drawn: 250 um of Metal2 to 4 a side at 0.16 fF/um
cw1p v1p vss 40f
cw1n v1n vss 40f
cw2p v2p vss 40f
cw2n v2n vss 40f
cw3p outp vss 40f
cw3n outn vss 40f
* power-down: every filter node to vss
* 0.5/0.5 adds 0.47 fF to a node of 31.5 pF and leaks about 10 nA into it at fast
xsd1p v1p sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xsd1n v1n sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xsd2p v2p sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xsd2n v2n sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xsd3p outp sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xsd3n outn sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends filter
