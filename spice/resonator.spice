* gyrator-C baseband resonator

.subckt resonator xp xn code3 code2 code1 code0 vbp vcm vdd vss

* x to y, then y back to x with the outputs crossed
xgm_a xp xn yp yn vbp vcm vdd vss gm_cell
xgm_b yp yn xn xp vbp vcm vdd vss gm_cell

* C_xg, C_xf and R_q at x, C_y at y
xcaps xp xn yp yn vdd vss res_caps

* centre trim
xbank yp yn code3 code2 code1 code0 vss cap_bank

.ends resonator
