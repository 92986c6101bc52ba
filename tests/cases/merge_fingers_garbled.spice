* a MOS instance that lost a net
.subckt cell a b g vdd
X0 a g vdd sg13_lv_pmos w=1u l=0.5u
.ends cell
