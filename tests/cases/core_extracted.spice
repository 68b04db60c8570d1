* cells
.subckt rfcore rf_sw bb0 g0 vss
X0 bb0 g0 rf_sw vss sg13_lv_nmos w=224u l=0.13u ng=56 ad=47.36p as=42.56p pd=279.68u ps=245.28u pre_layout=0
Cw0 rf_sw vss 3.4e-14
.ends rfcore
