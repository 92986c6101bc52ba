* an ideal resistor, which the layout cannot draw
.subckt gm_cell vdd vss a b
r1 a b 1k
.ends gm_cell
