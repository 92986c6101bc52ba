* cascode bias distribution, follower common mode and replica common mode

.subckt bias vdd vss iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n

* nmos reference, wide-swing cascode from the bench current
xrn iref nb vss rppd w=0.5u l=38u
* 20 kOhm at 10 uA puts the bottom devices at about 0.19 V
xnc nb iref nc vss sg13_lv_nmos w=6.7u l=1u ng=2
xn nc nb vss vss sg13_lv_nmos w=6.7u l=1u ng=2
* gm/ID 16 at L 1, 5 uA a finger, as in the cells

* pmos reference
xnpc ap iref npc vss sg13_lv_nmos w=6.7u l=1u ng=2
xnp npc nb vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xrp bp ap vss rppd w=0.5u l=38u
* 20 kOhm puts the pmos bottom devices 0.2 V below vdd
xpc bp ap pc vdd sg13_lv_pmos w=12u l=1u ng=4
xp pc bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
* gm/ID 14 at L 1 keeps the output stack inside 0.5 V

* one cascoded 10 uA output a cell, so long wires carry currents
xo1c ib1 ap o1 vdd sg13_lv_pmos w=12u l=1u ng=4
xo1 o1 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo2c ib2 ap o2 vdd sg13_lv_pmos w=12u l=1u ng=4
xo2 o2 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo3c ib3 ap o3 vdd sg13_lv_pmos w=12u l=1u ng=4
xo3 o3 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo4c ib4 ap o4 vdd sg13_lv_pmos w=12u l=1u ng=4
xo4 o4 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo5c ib5 ap o5 vdd sg13_lv_pmos w=12u l=1u ng=4
xo5 o5 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo6c ib6 ap o6 vdd sg13_lv_pmos w=12u l=1u ng=4
xo6 o6 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo7c ib7 ap o7 vdd sg13_lv_pmos w=12u l=1u ng=4
xo7 o7 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xo8c ib8 ap o8 vdd sg13_lv_pmos w=12u l=1u ng=4
xo8 o8 bp vdd vdd sg13_lv_pmos w=12u l=1u ng=4

* follower common mode: vdd less a resistor drop less a replica of M1 at a higher density
xrx vdd sx vss rppd w=0.5u l=35.5u
* 10 uA through 71 squares gives 0.18 V
xm1r vcmx vcmx sx sx sg13_lv_pmos w=8.52u l=0.5u ng=2
* 6.6 times M1's density (45 uA in 256/0.5), well tied to its source as in the cell. The larger VSG
* and the smaller drop above it track the output stack's need over the corners better than M1's own
* density: vcm moves up 20 mV at tt, 45 at slow, 15 at slow and 105 C and down 5 at fast.
xsxc vcmx iref sxc vss sg13_lv_nmos w=6.7u l=1u ng=2
xsx sxc nb vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xcx vcmx vss cap_cmim w=26u l=26u

* vcm buffer
* the reference pins hang 40 pF on vcm through 25 kOhm, which the 32 kOhm replica branch alone
* charged in about 6 us after the supply ramp, so a unity follower drives the vcm port
xvt vt bp vdd vdd sg13_lv_pmos w=24u l=1u ng=8
* 20 uA tail, uncascoded for room at slow, where vcm is lowest
xva va vcmx vt vt sg13_lv_pmos w=20u l=1u ng=4
xvb vcm vcm vt vt sg13_lv_pmos w=20u l=1u ng=4
xvla va va vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xvlb vcm va vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xvc vcm vss cap_cmim w=26u l=26u
* 1 pF, as on the threshold buffer, against the pins behind 25 kOhm

* replica common mode: 0.64 V below vdd, the centre of the replica's output window
xrr vdd vcmr vss rppd w=0.5u l=123u
* 10 uA through 246 squares
xsrc vcmr iref src vss sg13_lv_nmos w=6.7u l=1u ng=2
xsr src nb vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xcr vcmr vss cap_cmim w=26u l=26u

* power-down
xsi iref sleep vss vss sg13_lv_nmos w=2u l=0.13u
* takes the pin's 10 uA at about 4 mV, so nb and every nmos gate of the block sit near vss.
* Powered, it leaks about 5 nA of the reference at fast, which scales every cell alike.
xsb bp sleep_n vdd vdd sg13_lv_pmos w=1u l=0.13u
* bp at vdd turns off the pmos reference, the eight outputs and the vcm buffer's tail, and ap
* follows it through xrp
xs1 ib1 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs2 ib2 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs3 ib3 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs4 ib4 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs5 ib5 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs6 ib6 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs7 ib7 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
xs8 ib8 sleep vss vss sg13_lv_nmos w=0.5u l=0.5u
* a cell's current line at vss takes its local bias and every nmos of the cell to vss. Powered,
* each leaks under 10 nA of the cell's 10 uA at fast.
xsv vcm sleep vss vss sg13_lv_nmos w=1u l=0.13u
* empties the reference pins' 40 pF behind 25 kOhm with them
.ends bias
