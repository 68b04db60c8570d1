* two transistors of two fingers each, one finger written with drain and source swapped
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.26u pre_layout=0
X4 a b vss rppd l=3.2u w=2u
C0 a vss 1.5e-15
C1 vss a 2.5e-15
C2 a b 1e-15
.ends cell
