* three-finger device, one finger turned round, beside a device of its own
.subckt cell a b g h vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=5u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=4p pd=8u as=8p ps=16u w=5u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=16p pd=32u as=32p ps=64u w=5u l=0.5u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u l=0.5u pre_layout=0
X4 a b vss rppd l=18u w=1u b=0
C0 a vss 2.5e-15
Cw1 a b 1.1f
Rfloat0 net_1 0 1e15
.ends cell
