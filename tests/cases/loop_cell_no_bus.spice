* a follower cell whose gate bus has been renamed, so the loop cut cannot find it

.subckt gm_cell vdd vss inp inn outp outn ibias vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n
xm1p xp inp sp sp sg13_lv_pmos w=64u l=0.5u ng=8
xm2p sp gate_p vdd vdd sg13_lv_pmos w=39.9u l=0.5u ng=57
xrlp gate_p xp vss rppd w=0.5u l=58u
xm3p outp gate_p vdd vdd sg13_lv_pmos w=30.1u l=0.5u ng=43
.ends gm_cell
