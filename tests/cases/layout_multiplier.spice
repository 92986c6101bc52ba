* an instance with m=, which the layout does not draw
.subckt gm_cell vdd vss a b
xa a b vdd vdd sg13_lv_pmos w=1u l=0.5u m=2
.ends gm_cell
