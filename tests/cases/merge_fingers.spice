* extracted cell for the finger merge
.subckt cell a b g vdd vss
X0 a g b vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=1u l=0.5u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=5p pd=6u as=9p ps=11u
+ w=2u l=0.5u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0
X3 a g b vss sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u pre_layout=0
X4 a vss b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=3u l=0.5u ng=2 pre_layout=0
X5 a vss b vss sg13_lv_nmos ad=2p pd=2u as=2p ps=2u w=1.5u l=0.5u pre_layout=0
X9 a b vss rppd l=10u w=0.5u
C0 a b 5e-17
C1 a b 2e-15
C2 a vss 1e-17
C3 body vss 3e-15
C4 body a 4e-16
Rfloat0 body 0 1e15
.ends cell
