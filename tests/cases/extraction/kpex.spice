* kpex.spice  the same cell as klayout-pex writes it, inner nets unnamed
.SUBCKT cell a b vdd vss
X$1 a g vss vss sg13_lv_nmos w=1e-06 l=5e-07 as=1e-13 ad=1e-13
+ ps=1e-06 pd=1e-06
X$2 \$7 a vss vss sg13_lv_nmos w=2e-06 l=5e-07 as=2e-13 ad=2e-13
+ ps=2e-06 pd=2e-06
X$3 vdd \$7 b vdd sg13_lv_pmos w=1e-06 l=1e-06
X$4 vdd \$9 b vdd sg13_lv_pmos w=1e-06 l=2e-06
C$5 \$9 b cap_cmim w=26u l=26u
Cext_1 a b 1.6f
Cext_2 a vss 2.4f
Cext_3 \$7 a 1.2f
Cext_4 b vss 0.4f
Cext_5 \$7 vss 0.5f
Cext_6 b vdd 0.2f
.ENDS
