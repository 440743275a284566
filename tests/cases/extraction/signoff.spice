* signoff.spice  a cell extracted in pieces, as the sign-off run writes it
.subckt cell a b vdd vss
X0 a__t1 g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X1 inner__n2 a__t1 vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.5u pre_layout=0
X2 vdd inner__n2 b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X3 vdd other b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0
Rw0 a a__t1 12.5
Rw1 inner inner__n2 3.1
Cw0 a a__t1 5f
Cw1 a__t1 b 2e-15
Cw2 a vss 3f
Cw3 b vss 1f
Cw4 inner__n2 vss 0.5f
Cw5 inner a 1.5f
Cw6 b vdd 0.25f
.ends
