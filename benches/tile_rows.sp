* opal_tile4x4: one vector through every row, the controls joined by abutment along each row
vdd vdd 0 {vdd}

* the tile with the A1 and A inputs on hi, the A0 inputs on lo, every row enabled and selecting
* A1; outputs that follow hi are y0k (opal_mux2_1) and z2k (opal_ebufn_4), y1k (opal_mux2i_1)
* follows lo
.subckt tile_vector hi lo vdd g1min g1max g2min g2max
xt lo hi y00 lo hi y01 lo hi y02 lo hi y03 vdd
+ lo hi y10 lo hi y11 lo hi y12 lo hi y13 vdd
+ hi z20 hi z21 hi z22 hi z23 0
+ vdd 0 opal_tile4x4
b_g1min g1min 0 v = min(min(min(v(y00), v(y01)), min(v(y02), v(y03))), min(min(v(z20), v(z21)), min(v(z22), v(z23))))
b_g1max g1max 0 v = max(max(max(v(y00), v(y01)), max(v(y02), v(y03))), max(max(v(z20), v(z21)), max(v(z22), v(z23))))
b_g2min g2min 0 v = min(min(v(y10), v(y11)), min(v(y12), v(y13)))
b_g2max g2max 0 v = max(max(v(y10), v(y11)), max(v(y12), v(y13)))
.ends

* both vectors: hi at VDD, then hi at 0
xa vdd 0 vdd a1min a1max a2min a2max tile_vector
xb 0 vdd vdd b1min b1max b2min b2max tile_vector

.control
op
let high_min_pct = 100 * min(v(a1min), v(b2min)) / v(vdd)
let low_max_pct = 100 * max(v(a2max), v(b1max)) / v(vdd)
print high_min_pct low_max_pct
.endc
.end
